// Refresh sequencer of the OLOSH sample-and-hold.
`timescale 1ns / 1ps

module olosh_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] interval,
    output logic       wake,
    output logic       smp,
    output logic       tie
);

  localparam int SampleCycles = 8;
  localparam int LeadCycles = 4;  // wake ahead of the sample
  localparam int CountBits = 21;

  typedef enum logic [2:0] {
    LEAD,
    SAMPLE,
    GAP_AFTER_SAMPLE,
    HOLD,
    GAP_AFTER_HOLD
  } phase_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INTERVAL SYNCHRONISER AND ACCEPTANCE
  // A value is taken only when two synchronised samples agree, so a change
  // caught mid-transition (7 to 8 read as 15) is never accepted.
  logic [3:0] interval_meta, interval_sync, interval_last, interval_accepted;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      interval_meta     <= '0;
      interval_sync     <= '0;
      interval_last     <= '0;
      interval_accepted <= '0;
    end else begin
      interval_meta <= interval;
      interval_sync <= interval_meta;
      interval_last <= interval_sync;
      if (interval_sync == interval_last) interval_accepted <= interval_sync;
    end

  // HOLD LENGTH
  logic [CountBits-1:0] hold_length;
  assign hold_length = CountBits'(1) << (interval_accepted + 4);

  // PHASES
  phase_t               phase;
  logic [CountBits-1:0] count;
  logic                 leading;  // wake raised inside the hold
  logic                 lead_due;

  // True once four hold cycles are left, or the accepted length has already
  // been passed. Compared as >= so no change can run the count to its wrap.
  assign lead_due = (count + CountBits'(LeadCycles)) >= hold_length;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase   <= LEAD;
      count   <= '0;
      leading <= 1'b0;
      wake    <= 1'b0;
      smp     <= 1'b0;
      tie     <= 1'b0;
    end else begin
      count <= count + 1'b1;
      case (phase)
        LEAD: begin
          wake <= 1'b1;
          if (count == CountBits'(LeadCycles)) begin
            phase <= SAMPLE;
            count <= '0;
            smp   <= 1'b1;
          end
        end

        SAMPLE:
        if (count == CountBits'(SampleCycles - 1)) begin
          phase <= GAP_AFTER_SAMPLE;
          count <= '0;
          smp   <= 1'b0;
        end

        GAP_AFTER_SAMPLE: begin
          phase   <= HOLD;
          count   <= '0;
          leading <= 1'b0;
          wake    <= 1'b0;
          tie     <= 1'b1;
        end

        HOLD:
        if (leading) begin
          if (count == CountBits'(LeadCycles - 2)) begin
            phase <= GAP_AFTER_HOLD;
            count <= '0;
            tie   <= 1'b0;
          end
        end else if (lead_due) begin
          leading <= 1'b1;
          count   <= '0;
          wake    <= 1'b1;
        end

        GAP_AFTER_HOLD: begin
          phase <= SAMPLE;
          count <= '0;
          smp   <= 1'b1;
        end

        default: begin
          phase <= LEAD;
          count <= '0;
          wake  <= 1'b0;
          smp   <= 1'b0;
          tie   <= 1'b0;
        end
      endcase
    end

endmodule
