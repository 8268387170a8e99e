// balun_cal: calibration logic of the imago-split active balun.
//
// A 5-bit successive-approximation search over the trim code of the source
// load R2, run at every wake (RSTN low, then high). The comparator output Q is
// 1 when OUTN's amplitude is the larger one; a higher code lowers R2 and so
// raises |OUTN|/|OUTP| by one equal step, so Q = 1 means "code too high" and
// clears the trial bit.
//
// Timing (CLK 20 MHz; E1 is the first rising CLK edge after RSTN rises):
//   RSTN low   code 16 (bit 4's trial already set), DET_EN high (the
//              detectors run during reset), HALF off, DONE low, CMP_CLK low.
//   E1..E4     four settling cycles (E1, E2 also release the reset
//              synchroniser).
//   E5..E34    bits 4..0, six cycles each; bit b's trial is set on its first
//              cycle, CMP_CLK is high during its sixth, and Q is taken on the
//              next rising edge, which starts the next bit.
//   E35        Q of bit 0 is taken; DONE rises, DET_EN falls, HALF turns on,
//              CMP_CLK stays low and the code holds until the next RSTN low.
//   So DONE rises 34 to 35 CLK periods (1.70 to 1.75 us) after RSTN, by
//   RSTN's phase against CLK.
//
// Rounding: the search keeps the largest code whose imbalance is <= 0 (as
// seen by the comparator), so with HALF off it truncates: the residual lies
// within one step below zero. HALF is a half-step branch of R2 that is off
// while the search runs and on afterwards; it shifts the result up by half a
// step, so the final residual lies within +-1/2 step: the search rounds.
//
// Outputs are flip-flop outputs (no decoding after the last register), so the
// trim lines T, CMP_CLK and the mode lines change glitch-free.
// Reset: asserted asynchronously by RSTN low, released through a two-stage
// synchroniser.

module balun_cal (
    input  logic        CLK,      // 20 MHz
    input  logic        RSTN,     // active low, asynchronous assert
    input  logic        Q,        // comparator: 1 = OUTN larger
    output logic [30:0] T,        // thermometer: code n turns on T[0]..T[n-1]
    output logic        HALF,     // half-step branch, on after the search
    output logic        CMP_CLK,  // comparator clock, high in each bit's sixth cycle
    output logic        DET_EN,   // detectors on (reset and search)
    output logic        DONE,     // search finished
    output logic [4:0]  CODE      // trim code (binary)
);

  localparam int unsigned SYNC_EDGES   = 2;   // edges taken by the reset synchroniser
  localparam int unsigned SETTLE       = 4;   // settling cycles before bit 4
  localparam int unsigned BIT_CYCLES   = 6;   // cycles per bit
  localparam int unsigned NBITS        = 5;
  localparam int unsigned FIRST_SAMPLE = SETTLE + BIT_CYCLES;              // Q of bit 4 at E11
  localparam int unsigned LAST_SAMPLE  = SETTLE + NBITS * BIT_CYCLES;      // Q of bit 0 at E35
  localparam logic [4:0]  RESET_CODE   = 5'd16;

  // Thermometer of a code: bit k set when code > k.
  function automatic logic [30:0] therm(input logic [4:0] c);
    logic [30:0] t;
    for (int k = 0; k < 31; k++) t[k] = (c > 5'(k));
    return t;
  endfunction

  // Reset synchroniser: assert at once, release on the second rising edge.
  logic [1:0] rsync;
  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) rsync <= 2'b00;
    else       rsync <= {rsync[0], 1'b1};
  end
  wire rst_n = rsync[1];

  // edge_n: number of rising CLK edges since RSTN rose (the synchroniser takes
  // E1 and E2, so it starts at 2). Stops at LAST_SAMPLE.
  logic [5:0] edge_n;
  logic [4:0] trial;       // one-hot mask of the bit on trial; 0 when done
  logic [4:0] code;

  // Q is taken on the rising edge that ends a bit: E(SETTLE + BIT_CYCLES*i + 1),
  // i = 1..5, i.e. when edge_n (the count before the edge) is SETTLE + BIT_CYCLES*i.
  wire at_sample = (edge_n >= 6'(FIRST_SAMPLE)) && (edge_n <= 6'(LAST_SAMPLE)) &&
                   ((edge_n - 6'(SETTLE)) % 6'(BIT_CYCLES) == 6'd0);
  // CMP_CLK rises on the edge before a sample edge.
  wire cmp_next  = (edge_n >= 6'(FIRST_SAMPLE - 1)) && (edge_n <= 6'(LAST_SAMPLE - 1)) &&
                   ((edge_n - 6'(SETTLE - 1)) % 6'(BIT_CYCLES) == 6'd0);

  wire [4:0] code_next = (Q ? (code & ~trial) : code) | (trial >> 1);

  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      edge_n  <= 6'(SYNC_EDGES);
      trial   <= 5'b10000;
      code    <= RESET_CODE;
      T       <= therm(RESET_CODE);
      CMP_CLK <= 1'b0;
      DONE    <= 1'b0;
      DET_EN  <= 1'b1;
      HALF    <= 1'b0;
    end else if (!DONE) begin
      edge_n  <= edge_n + 6'd1;
      CMP_CLK <= cmp_next;
      if (at_sample) begin
        code  <= code_next;
        T     <= therm(code_next);
        trial <= trial >> 1;
        if (trial[0]) begin            // bit 0 taken: the search is over
          DONE   <= 1'b1;
          DET_EN <= 1'b0;
          HALF   <= 1'b1;
        end
      end
    end
  end

  assign CODE = code;

endmodule
