// The d_cosim face of balun_cal for ngspice, built by `ngspice vlnggen` (rtl/rtl.mk).

// PORTS
//   din  [2:0]  = {Q, RSTN, CLK}                       8-bit class
//   dctl [4:0]  = {SWAP, DONE, DET_EN, HALF, CMP_CLK}  8-bit class, after din
//   dtrm [30:0] = T[30:0]                              32-bit class, last
// vlnggen lists the ports in the Verilated header's order, grouped by storage width, not as
// written: one vector a width class, checked by rtl/rtl.mk. The trim lines have their own: the
// ngspice shim builds its bit masks on an int, so bits from 31 up of a wider port come back
// wrong (a 36-bit vector failed that way).
// The d_cosim instance lists each vector MSB first: inputs Q RSTN CLK; outputs SWAP DONE
// DET_EN HALF CMP_CLK T30 ... T0. CODE is not brought out: the analog side needs T only.
// Plain Verilog with a .v name: vlnggen names its library and work folder after the first *.v.

module balun_cal_cosim (
    input  wire [2:0]  din,
    output wire [4:0]  dctl,
    output wire [30:0] dtrm
);

  wire [4:0] code_unused;

  balun_cal u_cal (
      .CLK     (din[0]),
      .RSTN    (din[1]),
      .Q       (din[2]),
      .T       (dtrm),
      .HALF    (dctl[1]),
      .SWAP    (dctl[4]),
      .CMP_CLK (dctl[0]),
      .DET_EN  (dctl[2]),
      .DONE    (dctl[3]),
      .CODE    (code_unused)
  );

endmodule
