// Calibration logic of the balun: two successive-approximation searches, the second with the detector inputs swapped, ending on their rounded mean.

// SEARCHES
//   Q = 1 when OUTN looks larger. A higher code lowers R2 and raises |OUTN|/|OUTP| by one
//   equal step, so Q = 1 means "code too high" and clears the trial bit: each search keeps the
//   largest code that does not look too high (it truncates).
//   Search A, SWAP low, ends on cA = floor(x - e); search B, SWAP high and Q inverted, ends on
//   cB = floor(x + e) (x the balance in codes, e the detector and comparator offset). In half
//   steps h = cA + cB + 1 = 2x + 1/2 - 1/2: code = h >> 1, HALF = h & 1.
//
// SCHEDULE (CLK 20 MHz; E1 the first rising edge after RSTN rises)
//   RSTN low   code 16, SWAP low, DET_EN high, HALF off, DONE low, CMP_CLK low
//   E1, E2     reset synchroniser
//   E8         CMP_CLK rises for bit 4 of search A (>= 400 ns after DET_EN at a one-clock wake)
//   E9         Q taken, next trial code set
//   then       CMP_CLK rises M_BIT cycles after each code change, Q taken one cycle later;
//              after bit 0 of A the code returns to 16 with SWAP high, and CMP_CLK rises M_SWAP
//              cycles later for bit 4 of B
//   E38        Q of bit 0 of B taken: code and HALF take the mean, DONE rises, SWAP and DET_EN
//              fall, CMP_CLK stays low until the next RSTN low
//   DONE at 37 to 38 periods (1.85 to 1.90 us) after RSTN rises, by RSTN's phase against CLK.
//
// Outputs come straight from flip-flops, so the trim lines, CMP_CLK and the mode lines change
// once per edge and glitch-free. RSTN low resets at once (a wake, also mid-search); its release
// goes through a two-stage synchroniser.

module balun_cal (
    input  logic        CLK,      // 20 MHz
    input  logic        RSTN,     // active low, asynchronous assert
    input  logic        Q,        // comparator: 1 = DN above DP
    output logic [30:0] T,        // thermometer: code n turns on T[0] .. T[n-1]
    output logic        HALF,     // half-step branch
    output logic        SWAP,     // detector inputs exchanged (search B)
    output logic        CMP_CLK,  // comparator clock
    output logic        DET_EN,   // detectors on
    output logic        DONE,     // calibration finished
    output logic [4:0]  CODE      // trim code (binary)
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam int unsigned W_FIRST = 5;  // E3 .. E7 before CMP_CLK rises at E8
  localparam int unsigned M_BIT   = 2;  // cycles from a code change to CMP_CLK rising
  localparam int unsigned M_SWAP  = 4;  // after the return to code 16 with SWAP rising

  function automatic logic [30:0] therm(input logic [4:0] c);
    logic [30:0] t;
    for (int k = 0; k < 31; k++) t[k] = (c > 5'(k));
    return t;
  endfunction

  // reset synchroniser
  logic [1:0] rsync;
  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) rsync <= 2'b00;
    else       rsync <= {rsync[0], 1'b1};
  end
  wire rst_n = rsync[1];

  logic [2:0] wait_n;   // cycles left before CMP_CLK rises
  logic [4:0] trial;    // one-hot bit on trial
  logic [4:0] code;
  logic [4:0] code_a;   // result of search A

  wire       q_eff   = SWAP ? ~Q : Q;
  wire [4:0] decided = q_eff ? (code & ~trial) : code;
  wire [5:0] h       = {1'b0, code_a} + {1'b0, decided} + 6'd1;

  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      wait_n  <= 3'(W_FIRST);
      trial   <= 5'b10000;
      code    <= RESET_CODE;
      code_a  <= RESET_CODE;
      T       <= therm(RESET_CODE);
      HALF    <= 1'b0;
      SWAP    <= 1'b0;
      CMP_CLK <= 1'b0;
      DET_EN  <= 1'b1;
      DONE    <= 1'b0;
    end else if (!DONE) begin
      if (CMP_CLK) begin
        // decision edge: Q taken, next code set
        CMP_CLK <= 1'b0;
        if (!trial[0]) begin
          code   <= decided | (trial >> 1);
          T      <= therm(decided | (trial >> 1));
          trial  <= trial >> 1;
          wait_n <= 3'(M_BIT - 1);
        end else if (!SWAP) begin
          code_a <= decided;
          code   <= RESET_CODE;
          T      <= therm(RESET_CODE);
          trial  <= 5'b10000;
          SWAP   <= 1'b1;
          wait_n <= 3'(M_SWAP - 1);
        end else begin
          code   <= h[5:1];
          T      <= therm(h[5:1]);
          HALF   <= h[0];
          SWAP   <= 1'b0;
          DET_EN <= 1'b0;
          DONE   <= 1'b1;
        end
      end else if (wait_n == 3'd0) begin
        CMP_CLK <= 1'b1;
      end else begin
        wait_n <= wait_n - 3'd1;
      end
    end
  end

  assign CODE = code;

endmodule
