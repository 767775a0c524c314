// Sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module olosh_sequencer_cosim (
    input  logic [5:0] pins_in,   // clk, rst_n, interval[3:0]
    output logic [2:0] pins_out   // wake, smp, tie
);

  olosh_sequencer sequencer (
      .clk     (pins_in[5]),
      .rst_n   (pins_in[4]),
      .interval(pins_in[3:0]),
      .wake    (pins_out[2]),
      .smp     (pins_out[1]),
      .tie     (pins_out[0])
  );

endmodule
