// Behavioural balun, detector pair and comparator as the calibration logic sees them: Q from the trim lines, SWAP and HALF.
`timescale 1ns / 1ps

// LAW (in trim steps, c the code on T plus half a step with HALF)
//   tone    DN - DP = s*(c - x) + e + n     s = +1 with SWAP low, -1 with SWAP high
//   no tone DN - DP = e + n
//   Q = 1 when DN - DP > 0, T_CQ after CMP_CLK rises, held until the next decision.
//   x is the balance, e the detector and comparator offset: the crossbar exchanges the
//   detector inputs, so the amplitude term changes sign with SWAP and e does not.
//   n is seeded Gaussian noise, zero unless a bench sets sigma.
//   Q is unknown until the first decision (the latch powers up either way), and a decision
//   on an unknown SWAP, T or HALF gives an unknown Q.

module balun_model #(
    parameter real T_CQ = 2.0   // ns; the comparator bench measures 0.75 to 2.05 ns
) (
    input  logic        CMP_CLK,
    input  logic        SWAP,
    input  logic [30:0] T,
    input  logic        HALF,
    output logic        Q
);

  // SETTINGS (written by the bench)
  real    x     = 16.0;  // balance, codes
  real    e     = 0.0;   // offset, codes
  bit     tone  = 1'b1;
  real    sigma = 0.0;   // noise, codes
  integer seed  = 1;

  // CODE ON THE TRIM
  function automatic real trim_code(input logic [30:0] t, input logic h);
    real c;
    c = h ? 0.5 : 0.0;
    for (int k = 0; k < 31; k++) if (t[k]) c += 1.0;
    return c;
  endfunction

  // DECISION
  real dn_dp;
  real s;

  initial Q = 1'bx;

  always @(posedge CMP_CLK) begin
    if ((^{SWAP, T, HALF}) === 1'bx) begin  // Icarus misreads $isunknown over 32 bits
      Q <= #(T_CQ) 1'bx;
    end else begin
      s = SWAP ? -1.0 : 1.0;
      dn_dp = e;
      if (tone) dn_dp += s * (trim_code(T, HALF) - x);
      if (sigma > 0.0) dn_dp += sigma * $dist_normal(seed, 0, 1000) / 1000.0;
      Q <= #(T_CQ) (dn_dp > 0.0);
    end
  end

endmodule
