// Self-checking testbench of the refresh sequencer driving the channel model.
`timescale 1ns / 1ps

module olosh_sequencer_tb;

  localparam real Period = 10_000.0;  // ns, 100 kHz
  localparam int SampleCycles = 8;
  localparam int LeadCycles = 4;
  localparam int ReleaseEdges = 3;  // two-flop reset synchroniser, then wake
  localparam int ExactIntervals = 10;  // 0 to 9 measured to the cycle
  localparam int LongFloor = 2048;  // cycles, 10 to 15 checked to last beyond this
  localparam int CycleLimit = 120_000;
  localparam int Never = -1_000_000;
  localparam real ErrorLimit = 12e-3;  // V, held output minus input

  // CHECK KINDS
  localparam int Overlap = 0;
  localparam int TieGap = 1;
  localparam int SmpGap = 2;
  localparam int SampleLength = 3;
  localparam int WakeLead = 4;
  localparam int WakeTail = 5;
  localparam int WakeCover = 6;
  localparam int ResetLow = 7;
  localparam int ReleaseLead = 8;
  localparam int HoldLength = 9;
  localparam int RefreshDelay = 10;
  localparam int ModelError = 11;
  localparam int Progress = 12;
  localparam int Kinds = 13;

  // EVENTS THAT THE STEPS WAIT FOR
  localparam int SmpRise = 0;
  localparam int SmpFall = 1;
  localparam int TieRise = 2;
  localparam int TieFall = 3;
  localparam int WakeRise = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] interval = 4'd0;
  logic       wake, smp, tie;
  real        vin = 0.0;
  real        vhold, vout;

  olosh_sequencer sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .interval(interval),
      .wake    (wake),
      .smp     (smp),
      .tie     (tie)
  );

  // fs_hot, cap-low MIM, Mp at fs, 4 mV offset
  olosh_channel #(
      .C_HOLD    (8.81e-12),
      .G_LEAK    (271e-12),
      .G_CUBIC   (0.0),
      .V_OFFSET  (4.0e-3),
      .V_PEDESTAL(0.8e-3),
      .TAU_SAMPLE(1.3e-6),
      .STEP      (1.0e-6)
  ) channel (
      .vin  (vin),
      .smp  (smp),
      .tie  (tie),
      .vhold(vhold),
      .vout (vout)
  );

  always #(Period / 2.0) clk = ~clk;

  // SOURCE
  // A new level at every wake, and 0 V while the reference sleeps.
  function automatic real source_level(input int index);
    case (index % 6)
      0: return 0.90;
      1: return 1.20;
      2: return 1.05;
      3: return 0.95;
      4: return 1.15;
      default: return 1.00;
    endcase
  endfunction

  int level_index = 0;

  always @(posedge wake) level_index = level_index + 1;
  always @(wake or level_index) vin = wake ? source_level(level_index) : 0.0;

  // TALLIES
  int  checked[Kinds];
  int  failed [Kinds];
  int  cycle = 0;
  string step = "power-up";

  function automatic string kind_name(input int kind);
    case (kind)
      Overlap:      return "smp_tie_overlap";
      TieGap:       return "tie_one_cycle_after_smp";
      SmpGap:       return "smp_one_cycle_after_tie";
      SampleLength: return "sample_length";
      WakeLead:     return "wake_lead";
      WakeTail:     return "wake_tail";
      WakeCover:    return "wake_over_sample";
      ResetLow:     return "reset_outputs_low";
      ReleaseLead:  return "release_lead";
      HoldLength:   return "hold_length";
      RefreshDelay: return "refresh_delay";
      ModelError:   return "model_error";
      default:      return "progress";
    endcase
  endfunction

  task automatic check(input int kind, input bit ok, input string message);
    checked[kind]++;
    if (!ok) begin
      failed[kind]++;
      $display("FAIL cycle %0d (%0.3f us) [%s] %s: %s", cycle, $realtime / 1000.0, step,
               kind_name(kind), message);
    end
  endtask

  task automatic report();
    int failures = 0;
    int checks = 0;
    for (int kind = 0; kind < Kinds; kind++) begin
      $display("check %s: %0d failed of %0d", kind_name(kind), failed[kind], checked[kind]);
      failures += failed[kind];
      checks += checked[kind];
    end
    $display("note: hold length measured to the cycle for intervals 0 to %0d", ExactIntervals - 1);
    $display("note: intervals %0d to 15 checked only to hold beyond %0d cycles (count-limited subset)",
             ExactIntervals, LongFloor);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  endtask

  // MONITOR
  // Outputs are read 1 ns after every rising clock edge. Each rule is checked
  // from the output edges alone, in every refresh.
  event sampled;
  logic last_wake = 1'b0, last_smp = 1'b0, last_tie = 1'b0;
  bit smp_rose, smp_fell, tie_rose, tie_fell, wake_rose, wake_fell;
  int smp_rise_at, smp_fall_at, tie_rise_at, tie_fall_at, wake_rise_at, wake_fall_at;
  int release_at = Never;
  bit reset_seen = 1'b0;  // rst_n low since the last reading
  bit awaiting_lead = 1'b0;  // released, first sample not yet risen
  bit full_sample = 1'b0;
  real level_sampled = 0.0;

  task automatic forget();
    smp_rise_at = Never;
    smp_fall_at = Never;
    tie_rise_at = Never;
    tie_fall_at = Never;
    wake_rise_at = Never;
    wake_fall_at = Never;
    full_sample = 1'b0;
    {last_wake, last_smp, last_tie} = 3'b000;
  endtask

  initial forget();

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk) begin
    #1;
    cycle++;
    {smp_rose, smp_fell, tie_rose, tie_fell, wake_rose, wake_fell} = '0;

    if (!rst_n) begin
      check(ResetLow, {wake, smp, tie} === 3'b000,
            $sformatf("wake, smp, tie read %b%b%b in reset", wake, smp, tie));
      forget();
      awaiting_lead = 1'b1;
      {last_wake, last_smp, last_tie} = {wake, smp, tie};
    end else begin
      if (reset_seen) begin
        forget();
        awaiting_lead = 1'b1;
        release_at = cycle;
      end
      evaluate();
      {last_wake, last_smp, last_tie} = {wake, smp, tie};
    end
    reset_seen = !rst_n;

    if (cycle >= CycleLimit) begin
      check(Progress, 1'b0, $sformatf("cycle limit of %0d reached", CycleLimit));
      report();
    end
    ->sampled;
  end

  task automatic evaluate();
    smp_rose  = smp === 1'b1 && last_smp !== 1'b1;
    smp_fell  = smp !== 1'b1 && last_smp === 1'b1;
    tie_rose  = tie === 1'b1 && last_tie !== 1'b1;
    tie_fell  = tie !== 1'b1 && last_tie === 1'b1;
    wake_rose = wake === 1'b1 && last_wake !== 1'b1;
    wake_fell = wake !== 1'b1 && last_wake === 1'b1;

    check(Overlap, !(smp === 1'b1 && tie === 1'b1), "smp and tie high together");
    if (smp === 1'b1) check(WakeCover, wake === 1'b1, "smp high with wake low");

    // wake
    if (wake_rose) begin
      wake_rise_at = cycle;
      if (awaiting_lead)
        check(ReleaseLead, smp === 1'b0 && tie === 1'b0,
              $sformatf("wake rose with smp %b, tie %b after release", smp, tie));
    end
    if (awaiting_lead && cycle == release_at + ReleaseEdges - 1)
      check(ReleaseLead, wake_rise_at >= release_at,
            $sformatf("wake not risen within %0d edges of release", ReleaseEdges));
    if (awaiting_lead && tie_rose) check(ReleaseLead, 1'b0, "tie rose before the first sample after release");
    if (wake_fell) begin
      wake_fall_at = cycle;
      check(WakeTail, smp_fall_at == cycle - 1,
            $sformatf("wake fell %0d cycles after smp fell, expected 1", cycle - smp_fall_at));
    end
    if (cycle == smp_fall_at + 1 && wake_fall_at < smp_fall_at)
      check(WakeTail, wake !== 1'b1, "wake still high one cycle after smp fell");
    if (cycle == wake_rise_at + LeadCycles && smp_rise_at < wake_rise_at && !smp_rose)
      check(WakeLead, 1'b0, $sformatf("smp not risen %0d cycles after wake rose", LeadCycles));

    // sample
    if (smp_rose) begin
      smp_rise_at = cycle;
      check(WakeLead, wake === 1'b1 && wake_rise_at == cycle - LeadCycles,
            $sformatf("smp rose %0d cycles after wake rose, expected %0d", cycle - wake_rise_at,
                      LeadCycles));
      if (awaiting_lead) begin
        check(ReleaseLead, tie_rise_at == Never && tie === 1'b0,
              "first sample after release not preceded by a lead with tie low");
        awaiting_lead = 1'b0;
      end else begin
        check(SmpGap, tie_fall_at == cycle - 1,
              $sformatf("smp rose %0d cycles after tie fell, expected 1", cycle - tie_fall_at));
      end
    end
    if (smp_fell) begin
      smp_fall_at = cycle;
      full_sample = cycle - smp_rise_at == SampleCycles;
      level_sampled = source_level(level_index);
      check(SampleLength, full_sample,
            $sformatf("smp high %0d cycles, expected %0d", cycle - smp_rise_at, SampleCycles));
    end

    // hold
    if (tie_rose) begin
      tie_rise_at = cycle;
      check(TieGap, smp_fall_at == cycle - 1,
            $sformatf("tie rose %0d cycles after smp fell, expected 1", cycle - smp_fall_at));
      if (full_sample && smp_fall_at >= cycle - 1)
        check(ModelError, vout - level_sampled <= ErrorLimit && level_sampled - vout <= ErrorLimit,
              $sformatf("model output %0.4f V after sampling %0.4f V", vout, level_sampled));
    end
    if (cycle == smp_fall_at + 1 && tie_rise_at < smp_fall_at)
      check(TieGap, tie === 1'b1, "tie not risen one cycle after smp fell");
    if (tie_fell) tie_fall_at = cycle;
    if (cycle == tie_fall_at + 1 && smp_rise_at < tie_fall_at)
      check(SmpGap, smp === 1'b1, "smp not risen one cycle after tie fell");
  endtask

  // STEPS
  function automatic int hold_cycles(input int value);
    return 1 << (value + 4);
  endfunction

  function automatic bit occurred(input int which);
    case (which)
      SmpRise:  return smp_rose;
      SmpFall:  return smp_fell;
      TieRise:  return tie_rose;
      TieFall:  return tie_fell;
      default:  return wake_rose;
    endcase
  endfunction

  task automatic wait_for(input int which, input int limit, output bit found);
    found = 1'b0;
    for (int count = 0; count < limit && !found; count++) begin
      @(sampled);
      found = occurred(which);
    end
    if (!found) check(Progress, 1'b0, $sformatf("expected output edge not seen within %0d cycles", limit));
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(sampled);
  endtask

  // pins change this long after the edge just read, as from a register
  task automatic set_interval(input logic [3:0] value);
    #(0.3 * Period);
    interval = value;
  endtask

  // The bits in early change just before the next edge and the rest just after
  // it, so the synchroniser samples a value that was never driven.
  task automatic skewed_change(input logic [3:0] value, input logic [3:0] early);
    #(Period - 1.5);
    interval = (value & early) | (interval & ~early);
    #1.0;
    interval = value;
  endtask

  // next hold from its rising tie, or -1
  task automatic next_hold(input int limit, output int length);
    bit found;
    length = -1;
    wait_for(TieRise, 2 * hold_cycles(15), found);
    if (found) begin
      wait_for(TieFall, limit, found);
      if (found) length = tie_fall_at - tie_rise_at;
      else recover();
    end
  endtask

  // rest of the hold already under way
  task automatic rest_of_hold(input int limit, output int length);
    bit found;
    length = -1;
    wait_for(TieFall, limit, found);
    if (found) length = tie_fall_at - tie_rise_at;
    else recover();
  endtask

  task automatic expect_hold(input int length, input int expected, input string what);
    check(HoldLength, length == expected,
          $sformatf("%s: hold %0d cycles, expected %0d", what, length, expected));
  endtask

  task automatic recover();
    interval = 4'd0;
    apply_reset(0.5 * Period, 2);
  endtask

  // reset asserted offset ns after the edge just read, released mid-cycle
  task automatic apply_reset(input real offset, input int cycles);
    #(offset);
    rst_n = 1'b0;
    #1.0;
    check(ResetLow, {wake, smp, tie} === 3'b000,
          $sformatf("wake, smp, tie read %b%b%b 1 ns after reset asserted", wake, smp, tie));
    if (cycles == 0) begin
      #(0.2 * Period);
    end else begin
      wait_cycles(cycles);
      #(0.4 * Period);
    end
    rst_n = 1'b1;
  endtask

  // refresh delay after a change made mid-cycle following the edge at change_at
  task automatic expect_refresh_within(input int change_at, input int bound, input string what);
    while (cycle - change_at < bound && !smp_rose) @(sampled);
    check(RefreshDelay, smp_rise_at > change_at && smp_rise_at - change_at <= bound,
          $sformatf("%s: no refresh within %0d cycles of the change", what, bound));
    if (smp_rise_at <= change_at) recover();
  endtask

  // STIMULUS
  initial begin
    bit found;
    int length;
    int change_at;

    // POWER-UP
    rst_n = 1'b0;
    interval = 4'd0;
    wait_cycles(3);
    #(0.5 * Period);
    rst_n = 1'b1;
    step = "first hold after power-up";
    next_hold(hold_cycles(0) + 8, length);
    expect_hold(length, hold_cycles(0), step);

    // HOLD LENGTHS
    for (int value = 0; value < ExactIntervals; value++) begin
      step = $sformatf("hold length at interval %0d", value);
      wait_for(SmpRise, hold_cycles(15), found);
      set_interval(value);
      next_hold(hold_cycles(value) + 8, length);
      expect_hold(length, hold_cycles(value), step);
    end

    // Long holds are checked to a floor, then ended by interval 0, which the
    // count has passed: the refresh must follow at once, with no wrap.
    for (int value = ExactIntervals; value < 16; value++) begin
      step = $sformatf("hold floor at interval %0d", value);
      wait_for(SmpRise, hold_cycles(15), found);
      set_interval(value);
      wait_for(TieRise, 2 * SampleCycles, found);
      for (int count = 0; count < LongFloor && tie === 1'b1; count++) @(sampled);
      check(HoldLength, tie === 1'b1, $sformatf("hold ended before %0d cycles", LongFloor));
      change_at = cycle;
      set_interval(0);
      expect_refresh_within(change_at, hold_cycles(0) + LeadCycles, $sformatf("%0d to 0 past count 16", value));
    end

    // S2: 15 TO 6 MID-HOLD
    step = "15 to 6 at hold count 2000";
    wait_for(SmpRise, hold_cycles(15), found);
    set_interval(15);
    wait_for(TieRise, 2 * SampleCycles, found);
    wait_cycles(2000);
    change_at = cycle;
    set_interval(6);
    expect_refresh_within(change_at, hold_cycles(6) + LeadCycles, step);

    step = "15 to 6 at hold count 100";
    wait_for(SmpRise, hold_cycles(15), found);
    set_interval(15);
    wait_for(TieRise, 2 * SampleCycles, found);
    wait_cycles(100);
    change_at = cycle;
    set_interval(6);
    rest_of_hold(hold_cycles(6), length);
    expect_hold(length, hold_cycles(6), step);
    expect_refresh_within(change_at, hold_cycles(6) + LeadCycles, step);

    for (int count = 1016; count <= 1022; count += 3) begin
      step = $sformatf("15 to 6 at hold count %0d", count);
      wait_for(SmpRise, hold_cycles(15), found);
      set_interval(15);
      wait_for(TieRise, 2 * SampleCycles, found);
      wait_cycles(count);
      change_at = cycle;
      set_interval(6);
      expect_refresh_within(change_at, hold_cycles(6) + LeadCycles, step);
    end

    // LONGER VALUE AFTER WAKE HAS RISEN
    step = "0 to 15 after wake rose in the hold";
    set_interval(0);
    wait_for(TieRise, hold_cycles(6) + 16, found);
    wait_for(WakeRise, hold_cycles(0), found);
    set_interval(15);
    rest_of_hold(2 * LeadCycles, length);
    expect_hold(length, hold_cycles(0), step);
    step = "0 to 15, the hold that follows";
    wait_for(TieRise, 2 * SampleCycles, found);
    wait_cycles(100);
    check(HoldLength, tie === 1'b1, "hold after the change to 15 ended within 100 cycles");
    change_at = cycle;
    set_interval(0);
    expect_refresh_within(change_at, hold_cycles(0) + LeadCycles, step);

    // CHANGE IN EVERY PHASE
    for (int direction = 0; direction < 2; direction++) begin
      logic [3:0] from_value, to_value;
      from_value = direction ? 4'd2 : 4'd1;
      to_value = direction ? 4'd1 : 4'd2;

      step = $sformatf("%0d to %0d in the sample", from_value, to_value);
      set_interval(from_value);
      next_hold(hold_cycles(2) + 8, length);
      wait_for(SmpRise, 4, found);
      wait_cycles(3);
      set_interval(to_value);
      next_hold(hold_cycles(to_value) + 8, length);
      expect_hold(length, hold_cycles(to_value), step);

      step = $sformatf("%0d to %0d in the gap after the sample", from_value, to_value);
      set_interval(from_value);
      next_hold(hold_cycles(2) + 8, length);
      wait_for(SmpFall, 2 * SampleCycles, found);
      set_interval(to_value);
      next_hold(hold_cycles(to_value) + 8, length);
      expect_hold(length, hold_cycles(to_value), step);

      step = $sformatf("%0d to %0d early in the hold", from_value, to_value);
      set_interval(from_value);
      next_hold(hold_cycles(2) + 8, length);
      wait_for(TieRise, 2 * SampleCycles, found);
      wait_cycles(2);
      set_interval(to_value);
      rest_of_hold(hold_cycles(to_value) + 8, length);
      expect_hold(length, hold_cycles(to_value), step);

      step = $sformatf("%0d to %0d after wake rose in the hold", from_value, to_value);
      set_interval(from_value);
      next_hold(hold_cycles(2) + 8, length);
      wait_for(TieRise, 2 * SampleCycles, found);
      wait_for(WakeRise, hold_cycles(2), found);
      wait_cycles(1);
      set_interval(to_value);
      rest_of_hold(2 * LeadCycles, length);
      expect_hold(length, hold_cycles(from_value), step);
      next_hold(hold_cycles(to_value) + 8, length);
      expect_hold(length, hold_cycles(to_value), $sformatf("%s, next hold", step));

      step = $sformatf("%0d to %0d in the gap after the hold", from_value, to_value);
      set_interval(from_value);
      next_hold(hold_cycles(2) + 8, length);
      set_interval(to_value);
      next_hold(hold_cycles(to_value) + 8, length);
      expect_hold(length, hold_cycles(to_value), step);

      step = $sformatf("%0d to %0d in the lead after reset", from_value, to_value);
      set_interval(from_value);
      next_hold(hold_cycles(2) + 8, length);
      apply_reset(0.5 * Period, 1);
      wait_for(WakeRise, ReleaseEdges + 1, found);
      wait_cycles(1);
      set_interval(to_value);
      next_hold(hold_cycles(to_value) + 8, length);
      expect_hold(length, hold_cycles(to_value), step);
    end

    // CHANGE AT THE SAMPLING EDGE
    // 7 to 8 can be caught as 15 or 0, and 8 to 7 likewise. Only the hold of
    // a driven value may follow. A 0 taken for one cycle mid-hold would start
    // the refresh at once, and a 15 taken at the start of a hold would hold it.
    for (int place = 0; place < 2; place++) begin
      for (int mixture = 0; mixture < 4; mixture++) begin
        logic [3:0] from_value, to_value, early;
        from_value = mixture < 2 ? 4'd7 : 4'd8;
        to_value = mixture < 2 ? 4'd8 : 4'd7;
        early  = mixture % 2 ? 4'b0111 : 4'b1000;
        step = $sformatf("%0d to %0d caught as %0d at the %s", from_value, to_value,
                         (to_value & early) | (from_value & ~early), place ? "hold count 100" : "edge tie rises");
        wait_for(SmpRise, hold_cycles(8) + 16, found);
        set_interval(from_value);
        if (place == 0) begin
          wait_for(SmpFall, 2 * SampleCycles, found);
          skewed_change(to_value, early);
          wait_for(TieRise, 2, found);
          rest_of_hold(hold_cycles(8) + 8, length);
        end else begin
          wait_for(TieRise, 2 * SampleCycles, found);
          wait_cycles(100);
          skewed_change(to_value, early);
          rest_of_hold(hold_cycles(8) + 8, length);
        end
        check(HoldLength, length == hold_cycles(from_value) || length == hold_cycles(to_value),
              $sformatf("%s: hold %0d cycles, driven values give %0d or %0d", step, length,
                        hold_cycles(from_value), hold_cycles(to_value)));
      end
    end

    // RESET IN EVERY PHASE
    // Each reset is asserted at two points of the phase, held for zero to
    // three edges, and followed by a full refresh at interval 0.
    set_interval(0);
    for (int point = 0; point < 2; point++) begin
      real offset;
      int  cycles;
      offset = point ? 0.85 * Period : 0.1 * Period;
      cycles = point ? 3 : 0;

      step = $sformatf("reset in the lead after reset, point %0d", point);
      next_hold(hold_cycles(0) + 8, length);
      apply_reset(0.5 * Period, 1);
      wait_for(WakeRise, ReleaseEdges + 1, found);
      wait_cycles(point ? 3 : 0);
      apply_reset(offset, cycles);
      next_hold(hold_cycles(0) + 8, length);
      expect_hold(length, hold_cycles(0), step);

      step = $sformatf("reset in the sample, point %0d", point);
      wait_for(SmpRise, hold_cycles(0) + 16, found);
      wait_cycles(point ? SampleCycles - 1 : 0);
      apply_reset(offset, cycles + 1);
      next_hold(hold_cycles(0) + 8, length);
      expect_hold(length, hold_cycles(0), step);

      step = $sformatf("reset in the gap after the sample, point %0d", point);
      wait_for(SmpFall, hold_cycles(0) + 16, found);
      apply_reset(offset, cycles + 2);
      next_hold(hold_cycles(0) + 8, length);
      expect_hold(length, hold_cycles(0), step);

      step = $sformatf("reset early in the hold, point %0d", point);
      wait_for(TieRise, hold_cycles(0) + 16, found);
      wait_cycles(point ? 9 : 0);
      apply_reset(offset, cycles);
      next_hold(hold_cycles(0) + 8, length);
      expect_hold(length, hold_cycles(0), step);

      step = $sformatf("reset after wake rose in the hold, point %0d", point);
      wait_for(TieRise, hold_cycles(0) + 16, found);
      wait_for(WakeRise, hold_cycles(0), found);
      wait_cycles(point ? 2 : 0);
      apply_reset(offset, cycles + 1);
      next_hold(hold_cycles(0) + 8, length);
      expect_hold(length, hold_cycles(0), step);

      step = $sformatf("reset in the gap after the hold, point %0d", point);
      wait_for(TieFall, hold_cycles(0) + 32, found);
      apply_reset(offset, cycles + 2);
      next_hold(hold_cycles(0) + 8, length);
      expect_hold(length, hold_cycles(0), step);
    end

    step = "reset on a clock edge in the sample";
    wait_for(SmpRise, hold_cycles(0) + 16, found);
    wait_cycles(2);
    apply_reset(Period - 1.0, 2);
    next_hold(hold_cycles(0) + 8, length);
    expect_hold(length, hold_cycles(0), step);

    step = "released at interval 2";
    set_interval(2);
    apply_reset(0.5 * Period, 2);
    next_hold(hold_cycles(2) + 8, length);
    expect_hold(length, hold_cycles(2), step);

    step = "end";
    wait_for(SmpRise, hold_cycles(2) + 16, found);
    wait_cycles(2 * SampleCycles);
    report();
  end

endmodule
