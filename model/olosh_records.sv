// Refresh record of one channel: the sequencer driving the channel model for seconds.
`timescale 1ns / 1ps

module olosh_records #(
    parameter real C_HOLD     = 9.3e-12,
    parameter real G_LEAK     = 50e-12,
    parameter real G_CUBIC    = 0.0,
    parameter real V_OFFSET   = 1.0e-3,
    parameter real V_PEDESTAL = 0.5e-3,
    parameter real V_TIE_DROP = 0.0,
    parameter real TAU_SAMPLE = 1.0e-6,
    parameter int  INTERVAL   = 6,
    parameter real DURATION   = 10.0,  // s
    parameter real VIN        = 1.2
);

  // CLOCK AND RESET
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5000 clk = ~clk;
  initial #20000 rst_n = 1'b1;

  // SEQUENCER
  logic wake, smp, tie;

  olosh_sequencer sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .interval(4'(INTERVAL)),
      .wake    (wake),
      .smp     (smp),
      .tie     (tie)
  );

  // REFERENCE, collapsed while asleep
  real vin;
  assign vin = wake ? VIN : 0.0;

  // CHANNEL
  // A 10 us step falls halfway between clock edges, so no edge shares a time
  // with a model step.
  real vhold, vout;

  olosh_channel #(
      .C_HOLD    (C_HOLD),
      .G_LEAK    (G_LEAK),
      .G_CUBIC   (G_CUBIC),
      .V_OFFSET  (V_OFFSET),
      .V_PEDESTAL(V_PEDESTAL),
      .V_TIE_DROP(V_TIE_DROP),
      .TAU_SAMPLE(TAU_SAMPLE),
      .STEP      (10e-6)
  ) channel (
      .vin  (vin),
      .smp  (smp),
      .tie  (tie),
      .vhold(vhold),
      .vout (vout)
  );

  // HELD ERROR at both ends of every hold
  int  refreshes = 0;
  real worst = 0.0;

  task automatic note(input real error);
    if ((error < 0 ? -error : error) > (worst < 0 ? -worst : worst)) worst = error;
  endtask

  always @(posedge tie) note(vout - VIN);

  always @(posedge smp)
    if (refreshes++ > 0) note(vout - VIN);

  initial begin
    #(DURATION * 1e9);
    $display("refreshes = %0d", refreshes);
    $display("worst_held_error_mv = %.6e", worst * 1e3);
    $finish;
  end

endmodule
