// One sample and 10 ms of hold of the channel model, timed as the transistor droop deck.
`timescale 1ns / 1ps

module olosh_channel_bench #(
    parameter real C_HOLD     = 9.3e-12,
    parameter real G_LEAK     = 50e-12,
    parameter real G_CUBIC    = 0.0,
    parameter real V_OFFSET   = 1.0e-3,
    parameter real V_PEDESTAL = 0.5e-3,
    parameter real V_TIE_DROP = 0.0,
    parameter real TAU_SAMPLE = 1.0e-6,
    parameter real VIN        = 1.2
);

  localparam real SmpFall  = 80e3;  // ns
  localparam real TieRise  = 90e3;
  localparam real Settle   = 20e3;  // tie edge to the first droop reading
  localparam real Hold     = 10e6;
  localparam real HeldRead = 100e3;  // smp edge to the held-error reading

  real  vin = VIN;
  logic smp = 1'b1;
  logic tie = 1'b0;
  real  vhold, vout;
  real  held_error, droop_start, droop;

  olosh_channel #(
      .C_HOLD    (C_HOLD),
      .G_LEAK    (G_LEAK),
      .G_CUBIC   (G_CUBIC),
      .V_OFFSET  (V_OFFSET),
      .V_PEDESTAL(V_PEDESTAL),
      .V_TIE_DROP(V_TIE_DROP),
      .TAU_SAMPLE(TAU_SAMPLE),
      .STEP      (1e-6),
      .V_INITIAL (VIN)
  ) channel (
      .vin  (vin),
      .smp  (smp),
      .tie  (tie),
      .vhold(vhold),
      .vout (vout)
  );

  initial begin
    #(SmpFall) smp = 1'b0;
    #(TieRise - SmpFall) begin
      tie = 1'b1;
      vin = 0.0;  // source collapses in hold
    end
    #(Settle) droop_start = vout;
    #(SmpFall + HeldRead - TieRise - Settle) held_error = vout - VIN;
    #(TieRise + Settle + Hold - SmpFall - HeldRead) droop = vout - droop_start;
    $display("model_droop_mv = %.6e", droop * 1e3);
    $display("model_held_error_mv = %.6e", held_error * 1e3);
    $finish;
  end

endmodule
