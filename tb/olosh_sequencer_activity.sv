// Switching activity of the routed sequencer over two refreshes at interval 6.
`timescale 1ns / 1ps

module olosh_sequencer_activity;

  localparam real Period = 10_000.0;  // ns, 100 kHz
  localparam int Interval = 6;
  localparam int Refreshes = 2;
  localparam int CycleLimit = 4 * Refreshes * (1 << (Interval + 4));

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] interval = 4'(Interval);
  logic wake, smp, tie;
  int cycles = 0;
  int start;

  olosh_sequencer sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .interval(interval),
      .wake    (wake),
      .smp     (smp),
      .tie     (tie)
  );

  always #(Period / 2) clk = ~clk;
  always @(posedge clk) cycles <= cycles + 1;

  // WINDOW
  // The dump runs from one rise of smp to the rise Refreshes later, so the
  // activity is that of whole refresh periods.
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(posedge smp);
    start = cycles;
    $dumpfile("activity.vcd");
    $dumpvars(0, sequencer);
    repeat (Refreshes) @(posedge smp);
    $dumpflush;
    $display("window_cycles = %0d", cycles - start);
    $finish;
  end

  // LIMIT
  initial begin
    wait (cycles == CycleLimit);
    $display("activity: smp did not rise %0d times in %0d cycles", Refreshes + 1, CycleLimit);
    $fatal(1);
  end

endmodule
