// Reset test of the calibration logic in Icarus: no output X or Z once RSTN has asserted, from unknown inputs.
`timescale 1ns / 1ps

// SCHEDULE
//   0 ns       CLK, RSTN and Q unknown
//   20 ns      CLK starts (20 MHz), RSTN still unknown
//   137.3 ns   RSTN low, Q still unknown
//   437.3 ns   RSTN high; Q from the behavioural balun (balance 21.3, offset 1.2), which is
//              itself unknown until the comparator's first decision
// SAMPLES
//   1 ns after RSTN falls, at every falling CLK edge while RSTN is low and for 50 periods after
//   it rises (DONE and the held result included). Each output unknown at a sample counts once.

module balun_cal_reset_tb;

  localparam real T_CLK = 50.0;

  logic        CLK = 1'bx;
  logic        RSTN = 1'bx;
  logic        released = 1'b0;
  wire         Q_model;
  wire         Q = released ? Q_model : 1'bx;
  wire  [30:0] T;
  wire         HALF, SWAP, CMP_CLK, DET_EN, DONE;
  wire  [4:0]  CODE;

  balun_cal dut (
      .CLK(CLK), .RSTN(RSTN), .Q(Q), .T(T), .HALF(HALF), .SWAP(SWAP),
      .CMP_CLK(CMP_CLK), .DET_EN(DET_EN), .DONE(DONE), .CODE(CODE)
  );

  balun_model balun (.CMP_CLK(CMP_CLK), .SWAP(SWAP), .T(T), .HALF(HALF), .Q(Q_model));

  // COUNT
  int unknowns = 0;
  int samples  = 0;

  // reduction XOR: Icarus 13 misreads $isunknown on vectors over 32 bits
  task automatic count(input string name, input logic [30:0] v);
    if ((^v) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0.1f ns: %s %b", $realtime, name, v);
    end
  endtask

  task automatic sample();
    samples++;
    count("T", T);
    count("HALF", HALF);
    count("SWAP", SWAP);
    count("CMP_CLK", CMP_CLK);
    count("DET_EN", DET_EN);
    count("DONE", DONE);
    count("CODE", CODE);
  endtask

  // STIMULUS
  initial begin
    balun.x = 21.3;
    balun.e = 1.2;
    #20;
    CLK = 1'b0;
    forever #(T_CLK / 2) CLK = ~CLK;
  end

  initial begin
    #137.3;
    RSTN = 1'b0;
    #1;
    sample();
    repeat (6) begin
      @(negedge CLK);
      sample();
    end
    #(437.3 - $realtime);
    RSTN = 1'b1;
    released = 1'b1;
    repeat (50) begin
      @(negedge CLK);
      sample();
    end
    if (DONE !== 1'b1) $display("note: DONE is not high 50 periods after RSTN rose");
    $display("samples %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("balun_cal_reset_tb: end");
    $finish;
  end

endmodule
