// Reset test of the refresh sequencer with unknown pins.
`timescale 1ns / 1ps

module olosh_reset_test;

  localparam real Period = 10_000.0;  // ns, 100 kHz

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;
  logic [3:0] interval = 4'bxxxx;
  logic       wake, smp, tie;

  olosh_sequencer sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .interval(interval),
      .wake    (wake),
      .smp     (smp),
      .tie     (tie)
  );

  always #(Period / 2.0) if (clock_on) clk = ~clk;

  // READINGS
  // From the first assertion on, outputs are read 1 ns after every rising
  // edge, at every falling edge and 1 ns after every assertion of rst_n.
  bit    checking = 1'b0;
  int    unknown = 0;
  int    readings = 0;
  string step = "power-up";

  task automatic read_outputs();
    logic [2:0] outputs;
    outputs = {wake, smp, tie};
    readings++;
    for (int index = 0; index < 3; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        unknown++;
        $display("UNKNOWN %0.3f us [%s]: %s reads %b (rst_n %b, interval %b)", $realtime / 1000.0, step,
                 index == 2 ? "wake" : index == 1 ? "smp" : "tie", outputs[index], rst_n, interval);
      end
  endtask

  always @(posedge clk)
    if (checking) begin
      #1;
      read_outputs();
    end

  always @(negedge clk) if (checking) read_outputs();

  // STEPS
  task automatic assert_reset();
    rst_n = 1'b0;
    checking = 1'b1;
    #1;
    read_outputs();
  endtask

  task automatic wait_for_hold();
    for (int count = 0; count < 64 && tie !== 1'b1; count++) @(posedge clk);
    #(0.3 * Period);
  endtask

  initial begin
    // Power-up: the clock starts only once rst_n is low, so no flop can
    // leave its unknown state by any path but the reset.
    step = "reset from power-up, interval unknown";
    #(0.25 * Period);
    assert_reset();
    #(0.25 * Period);
    read_outputs();
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #(0.4 * Period);
    rst_n = 1'b1;
    step = "released, interval unknown";
    repeat (80) @(posedge clk);

    step = "interval floating";
    interval = 4'bzzzz;
    repeat (40) @(posedge clk);
    step = "interval partly unknown";
    interval = 4'b0x1z;
    repeat (40) @(posedge clk);

    step = "interval 1, then unknown mid-hold";
    #(0.3 * Period);
    interval = 4'd1;
    repeat (60) @(posedge clk);
    wait_for_hold();
    interval = 4'bxxxx;
    repeat (100) @(posedge clk);

    step = "reset with the clock stopped mid-hold";
    interval = 4'd0;
    repeat (30) @(posedge clk);
    wait_for_hold();
    clock_on = 1'b0;
    interval = 4'bxxxx;
    #(0.2 * Period);
    assert_reset();
    repeat (3) begin
      #(Period);
      read_outputs();
    end
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #(0.4 * Period);
    rst_n = 1'b1;
    step = "released after the stopped clock, interval unknown";
    repeat (60) @(posedge clk);

    step = "reset on a clock edge, interval unknown";
    @(posedge clk);
    assert_reset();
    repeat (2) @(posedge clk);
    #(0.6 * Period);
    rst_n = 1'b1;
    repeat (60) @(posedge clk);

    step = "reset in the sample, released as interval goes unknown";
    interval = 4'd0;
    for (int count = 0; count < 64 && smp !== 1'b1; count++) @(posedge clk);
    #(0.7 * Period);
    assert_reset();
    @(posedge clk);
    #(0.5 * Period);
    rst_n = 1'b1;
    interval = 4'bxxxx;
    repeat (60) @(posedge clk);

    step = "reset pulse within one cycle, interval unknown";
    #(0.2 * Period);
    assert_reset();
    #(0.3 * Period);
    rst_n = 1'b1;
    repeat (60) @(posedge clk);

    step = "interval toggling between unknown and 15";
    for (int count = 0; count < 40; count++) begin
      @(posedge clk);
      #(0.5 * Period);
      interval = count % 2 ? 4'd15 : 4'bxxxx;
    end
    repeat (40) @(posedge clk);

    $display("readings = %0d", readings);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
