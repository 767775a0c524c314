// Real-number model of one OLOSH channel: sample, pedestal, held-level leakage and buffer offset.
`timescale 1ns / 1ps

module olosh_channel #(
    parameter real C_HOLD     = 9.3e-12,  // F, HOLD to VSS
    parameter real G_LEAK     = 50e-12,   // S, Mp channel and drain junction at Vos = 0
    parameter real G_CUBIC    = 0.0,      // A/V^3
    parameter real V_OFFSET   = 1.0e-3,   // V, OUT minus HOLD
    parameter real V_PEDESTAL = 0.5e-3,   // V, HOLD step when smp falls
    parameter real V_TIE_DROP = 0.0,      // V, OUT minus MID in hold, input gate leaking to a collapsed source
    parameter real TAU_SAMPLE = 1.0e-6,   // s, HOLD toward vin while smp is high
    parameter real STEP       = 1.0e-6,   // s
    parameter real V_INITIAL  = 0.0       // V, HOLD at power-up
) (
    input  real  vin,
    input  logic smp,
    input  logic tie,
    output real  vhold,
    output real  vout
);

  // LEAKAGE INTO HOLD
  // In hold MID sits on OUT less the tie gate's drop, so Mp's channel and drain
  // junction see only the offset less that drop.
  function automatic real leakage(input real vos);
    return G_LEAK * vos + G_CUBIC * vos * vos * vos;
  endfunction

  real hold_level = V_INITIAL;
  real sample_decay;

  initial sample_decay = $exp(-STEP / TAU_SAMPLE);

  // HELD LEVEL
  // Each step is exact for a constant vin and a constant offset, so STEP sets
  // only the time resolution of the edges. The pedestal lands on the first
  // step after a clean end of a sample, so an unknown smp at power-up adds none.
  logic sampled = 1'b0;

  always #(STEP * 1e9) begin
    if (smp === 1'b1) begin
      hold_level = vin + (hold_level - vin) * sample_decay;
      sampled = 1'b1;
    end else if (sampled && smp === 1'b0) begin
      hold_level = hold_level + V_PEDESTAL;
      sampled = 1'b0;
    end else if (tie === 1'b1) begin
      hold_level = hold_level + leakage(V_OFFSET - V_TIE_DROP) * STEP / C_HOLD;
    end
  end

  // OUTPUT
  assign vhold = hold_level;
  assign vout  = hold_level + V_OFFSET;

endmodule
