// balun_cal_cosim: the d_cosim face of balun_cal, for ngspice with Verilator
// (built by `ngspice vlnggen`, see rtl/rtl.mk). Plain Verilog with a .v name:
// vlnggen names its library and work folder after the first *.v argument.
//
// vlnggen lists the ports of the Verilated model in the order of the C++
// header, which groups them by storage width (8-bit, then 32-bit, ...), not in
// the order written here. So the wrapper has one input vector and as few output
// vectors as work, each of a different width class:
//   din  [2:0]  = {Q, RSTN, CLK}                       8-bit class
//   dctl [4:0]  = {SWAP, DONE, DET_EN, HALF, CMP_CLK}  8-bit class, after din
//   dtrm [30:0] = T[30:0]                              32-bit class, last
// The trim lines cannot share one vector with the control lines: the shim
// that ngspice compiles in builds its bit masks as (1 << i) on an int, so a port
// wider than 32 bits returns wrong values from bit 31 up (a 36-bit vector was
// tried and failed that way). rtl/rtl.mk checks the port order that vlnggen
// writes, and the build fails if it differs.
// The d_cosim instance lists each vector MSB first:
//   inputs  Q RSTN CLK
//   outputs SWAP DONE DET_EN HALF CMP_CLK T30 ... T0
// CODE is not brought out: the analog side needs the thermometer only.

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
