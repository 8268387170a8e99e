// Self-checking bench of the calibration logic around the behavioural balun (rtl/balun_model.sv), in Icarus.
`timescale 1ns / 1ps

// EXPECTED RESULT
//   Worked out here from the comparator law alone, not from the logic: search A keeps the
//   largest code whose Q (SWAP low) is 0, search B the largest code whose inverted Q (SWAP
//   high) is 0, each 0 when no code qualifies; h = cA + cB + 1, CODE = h >> 1, HALF = h & 1.
//   Bounds on CODE + HALF/2 against the balance x: half a step where both searches stay in
//   the trim's reach (0 <= x - e < 32, 0 < x + e <= 32), |x - 16| + 1/2 step anywhere (a
//   search that overruns stops at 0 or 31).
//
// CHECKS (each miss is one failure and one FAIL line)
//   every clock   T is the thermometer of CODE; every output known
//   RSTN low      CODE 16, SWAP, HALF, DONE, CMP_CLK low, DET_EN high (1 ns after the fall
//                 and at every clock)
//   schedule      10 decisions, SWAP low on the first 5 and high on the last 5; the first
//                 CMP_CLK at least 400 ns after DET_EN rises; DONE 37 to 38 periods and at most
//                 2 us after RSTN rises, within 60 periods
//   after DONE    DONE high; SWAP, DET_EN, CMP_CLK low, no CMP_CLK edge; CODE, HALF held
//   result        CODE and HALF as expected; the bound
//
// CASES
//   balance -3 .. 34 codes in 0.37 steps against twelve offsets up to +-20; 40 fixed-seed
//   random balances and offsets; exact ties; RSTN low in search A, at the swap and in search B,
//   each followed by a full calibration; one-clock wakes after DONE; no tone (offset alone, both
//   signs, and noise alone). RSTN's phase against CLK moves from case to case.

module balun_cal_tb;

  localparam real T_CLK      = 50.0;  // ns, 20 MHz
  localparam int  DONE_LIMIT = 60;    // periods waited for DONE
  localparam int  SEED       = 1931;

  // DUT AND BALUN
  logic        CLK = 1'b0;
  logic        RSTN;
  wire         Q;
  wire  [30:0] T;
  wire         HALF, SWAP, CMP_CLK, DET_EN, DONE;
  wire  [4:0]  CODE;

  balun_cal dut (
      .CLK(CLK), .RSTN(RSTN), .Q(Q), .T(T), .HALF(HALF), .SWAP(SWAP),
      .CMP_CLK(CMP_CLK), .DET_EN(DET_EN), .DONE(DONE), .CODE(CODE)
  );

  balun_model balun (.CMP_CLK(CMP_CLK), .SWAP(SWAP), .T(T), .HALF(HALF), .Q(Q));

  always #(T_CLK / 2) CLK = ~CLK;

  // BOOKKEEPING
  int    failures = 0;
  int    checks   = 0;
  string case_name = "start";
  bit    armed = 1'b0;        // the first reset has asserted
  bit    done_held = 1'b0;    // DONE seen since the last RSTN fall
  real   t_rise = 0.0, t_deten = 0.0;
  int    n_cmp = 0;
  logic [4:0] code_done;
  logic       half_done;
  int    seed = SEED;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ns, case %s: %s", $realtime, case_name, what);
    end
  endtask

  // X or Z anywhere; Icarus 13 misreads $isunknown on a concatenation over 32 bits
  function automatic bit unknown(input logic [63:0] v);
    return (^v) === 1'bx;
  endfunction

  function automatic bit is_therm(input logic [30:0] t, input logic [4:0] c);
    if (unknown({t, c})) return 1'b0;
    for (int k = 0; k < 31; k++) if (t[k] !== (c > k)) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit reset_state();
    return CODE === 5'd16 && SWAP === 1'b0 && DET_EN === 1'b1 && HALF === 1'b0
        && DONE === 1'b0 && CMP_CLK === 1'b0;
  endfunction

  function automatic string outputs();
    return $sformatf("CODE %0d HALF %b SWAP %b DET_EN %b DONE %b CMP_CLK %b",
                     CODE, HALF, SWAP, DET_EN, DONE, CMP_CLK);
  endfunction

  // MONITORS
  always @(negedge CLK) if (armed) begin
    check(is_therm(T, CODE), $sformatf("T %b is not the thermometer of CODE %0d", T, CODE));
    check(!unknown({T, HALF, SWAP, CMP_CLK, DET_EN, DONE, CODE}),
          $sformatf("unknown output: %s", outputs()));
    if (RSTN === 1'b0)
      check(reset_state(), $sformatf("not the reset state with RSTN low: %s", outputs()));
    if (done_held && RSTN === 1'b1) begin
      check(DONE === 1'b1, "DONE fell with RSTN high");
      check(SWAP === 1'b0 && DET_EN === 1'b0 && CMP_CLK === 1'b0,
            $sformatf("after DONE: %s", outputs()));
      check(CODE === code_done && HALF === half_done,
            $sformatf("after DONE the code moved: %s, was CODE %0d HALF %b",
                      outputs(), code_done, half_done));
    end
  end

  always @(negedge RSTN) begin
    armed = 1'b1;
    done_held = 1'b0;
    #1;
    check(reset_state(), $sformatf("1 ns after RSTN fell: %s", outputs()));
  end

  always @(posedge RSTN) begin
    t_rise = $realtime;
    n_cmp = 0;
  end

  always @(posedge DET_EN) t_deten = $realtime;

  always @(posedge CMP_CLK) if (armed) begin
    n_cmp++;
    check(!DONE, "CMP_CLK rose after DONE");
    check(SWAP === (n_cmp > 5), $sformatf("decision %0d with SWAP %b", n_cmp, SWAP));
    if (n_cmp == 1)
      check($realtime - t_deten >= 400.0,
            $sformatf("first CMP_CLK %0.1f ns after DET_EN rose", $realtime - t_deten));
  end

  always @(posedge DONE) if (armed) begin
    real dt;
    dt = $realtime - t_rise;
    check(dt > 37.0 * T_CLK && dt <= 38.0 * T_CLK && dt <= 2000.0,
          $sformatf("DONE %0.1f ns after RSTN rose", dt));
    check(n_cmp == 10, $sformatf("%0d decisions before DONE", n_cmp));
    #1;
    code_done = CODE;
    half_done = HALF;
    done_held = 1'b1;
  end

  // EXPECTED
  function automatic bit q_law(input real c, input bit swap, input real x, input real e,
                               input bit tone);
    real d;
    d = e;
    if (tone) d += (swap ? -1.0 : 1.0) * (c - x);
    return d > 0.0;
  endfunction

  function automatic int search(input bit swap, input real x, input real e, input bit tone);
    int r;
    r = 0;
    for (int c = 0; c < 32; c++) if ((q_law(c, swap, x, e, tone) ^ swap) == 1'b0) r = c;
    return r;
  endfunction

  function automatic real urand(input real lo, input real hi);
    return lo + (hi - lo) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic real abs_r(input real v);
    return v < 0.0 ? -v : v;
  endfunction

  // STIMULUS
  // RSTN falls at `phase` ns after a rising CLK edge, stays low `low` ns, and the model takes
  // the new balance meanwhile.
  task automatic start(input string name, input real x, input real e, input bit tone,
                       input real sigma, input real phase, input real low);
    @(posedge CLK);
    #(phase);
    case_name = name;
    RSTN = 1'b0;
    balun.x = x;
    balun.e = e;
    balun.tone = tone;
    balun.sigma = sigma;
    #(low);
    RSTN = 1'b1;
  endtask

  // waits for DONE, then judges CODE and HALF; sigma > 0 leaves the result unknown
  task automatic finish(input real x, input real e, input bit tone, input real sigma);
    int n, ca, cb, h;
    real cal;
    n = 0;
    while (DONE !== 1'b1 && n < DONE_LIMIT) begin
      @(posedge CLK);
      n++;
    end
    check(DONE === 1'b1, $sformatf("no DONE within %0d periods", DONE_LIMIT));
    #2;
    if (DONE === 1'b1) begin
      check(!unknown({CODE, HALF}), $sformatf("result unknown: %s", outputs()));
      if (sigma == 0.0) begin
        ca = search(1'b0, x, e, tone);
        cb = search(1'b1, x, e, tone);
        h = ca + cb + 1;
        check(CODE === 5'(h >> 1) && HALF === 1'(h & 1),
              $sformatf("x %0.3f e %0.3f: CODE %0d HALF %b, expected %0d %0d (cA %0d cB %0d)",
                        x, e, CODE, HALF, h >> 1, h & 1, ca, cb));
      end
      if (tone) begin
        cal = CODE + (HALF ? 0.5 : 0.0);
        if (x - e >= 0.0 && x - e < 32.0 && x + e > 0.0 && x + e <= 32.0)
          check(abs_r(cal - x) <= 0.5,
                $sformatf("x %0.3f e %0.3f: code %0.1f off by more than half a step", x, e, cal));
        check(abs_r(cal - x) <= abs_r(x - 16.0) + 0.5,
              $sformatf("x %0.3f e %0.3f: code %0.1f past the overrun bound", x, e, cal));
      end
    end
    repeat (6) @(posedge CLK);  // the monitors watch the held result
  endtask

  task automatic calibrate(input string name, input real x, input real e, input bit tone,
                           input real sigma, input real phase, input real low);
    start(name, x, e, tone, sigma, phase, low);
    finish(x, e, tone, sigma);
  endtask

  // RSTN low in the middle of a search: the first balance is left, the second calibrated
  task automatic interrupt(input string name, input int cycles, input bit in_b,
                           input real x1, input real e1, input real x2, input real e2,
                           input real phase);
    start({name, " (first)"}, x1, e1, 1'b1, 0.0, phase, 3 * T_CLK);
    repeat (cycles) @(posedge CLK);
    #(T_CLK / 4);
    check(SWAP === in_b && DONE === 1'b0,
          $sformatf("not in search %s when RSTN falls: %s", in_b ? "B" : "A", outputs()));
    calibrate(name, x2, e2, 1'b1, 0.0, phase + 3.1, 3 * T_CLK);
  endtask

  // CASES
  real offsets[12] = '{0.0, 0.31, -0.43, 1.7, -2.6, 4.45, -6.2, 9.9, -12.35, 15.1, -20.0, 20.0};

  initial begin
    real x, e, ph;
    #3;
    RSTN = 1'b0;  // power-up: RSTN low while CLK runs
    #(4 * T_CLK);
    RSTN = 1'b1;
    finish(16.0, 0.0, 1'b1, 0.0);

    for (int k = 0; k <= 100; k++) begin
      x = -3.0 + 0.37 * k;
      e = offsets[k % 12];
      ph = 1.5 + ((7 * k) % 47);
      calibrate($sformatf("sweep %0d", k), x, e, 1'b1, 0.0, ph, 3 * T_CLK);
    end

    for (int k = 0; k < 40; k++) begin
      x = urand(-3.0, 34.0);
      e = urand(-20.0, 20.0);
      ph = urand(0.5, 49.5);
      calibrate($sformatf("random %0d", k), x, e, 1'b1, 0.0, ph, 2 * T_CLK);
    end

    calibrate("tie x 16 e 0", 16.0, 0.0, 1'b1, 0.0, 11.5, 3 * T_CLK);
    calibrate("tie x 20.5 e 0.5", 20.5, 0.5, 1'b1, 0.0, 36.5, 3 * T_CLK);
    calibrate("tie x 7 e -3", 7.0, -3.0, 1'b1, 0.0, 21.5, 3 * T_CLK);

    interrupt("reset in search A", 14, 1'b0, 25.2, 3.3, 9.6, -1.8, 13.5);
    interrupt("reset in search B", 30, 1'b1, 5.4, -7.7, 22.35, 2.2, 41.5);
    interrupt("reset at the swap", 22, 1'b1, 30.1, 0.0, 14.2, 11.1, 27.5);

    calibrate("before wake 1", 21.3, 1.1, 1'b1, 0.0, 17.5, 3 * T_CLK);
    calibrate("wake 1", 9.6, -0.7, 1'b1, 0.0, 8.5, T_CLK);
    calibrate("wake 2", 27.8, 5.5, 1'b1, 0.0, 44.5, T_CLK);
    calibrate("wake 3", -1.2, 0.9, 1'b1, 0.0, 30.5, T_CLK);

    calibrate("no tone, e +3", 16.0, 3.0, 1'b0, 0.0, 19.5, 3 * T_CLK);
    calibrate("no tone, e -3", 16.0, -3.0, 1'b0, 0.0, 33.5, 3 * T_CLK);
    for (int k = 0; k < 4; k++)
      calibrate($sformatf("no tone, noise %0d", k), 16.0, 0.0, 1'b0, 2.0, 5.5 + 10 * k, T_CLK);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("balun_cal_tb: end");
    $finish;
  end

  initial begin
    #1ms;
    $display("balun_cal_tb: time limit reached");
    $finish;
  end

endmodule
