Design review table
===================

Every finding of the plan's review (R1 to R11 from the first reading, R12 to R17 from the second,
after the first cut was measured), the two cases of the second reading of the plan (C1, C2) and
one of the datasheet's reading (C3):
the failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its result. ``CI`` is the ``.ci/run`` named in the README (``signoff run`` of both
configurations); ``sim`` is ``signoff sim signoff/balun.toml BENCH`` at the corner named; the
records are the generated ``doc/crossings.md``, ``doc/trim_mismatch.md``, ``doc/trim_drift.md``
and ``doc/review-cases.md``. In every whole-IP bench and in ``trim`` the core is the drawn
``balun_core`` extracted; the bias, detector, comparator and logic cells are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 24 18 25

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - off trim branches conduct at 2.4 GHz through the switches' drain capacitance
     - high
     - switches at the VSS end, nfet_01v8_lvt, 12 % share, two fingers on a shared drain; Re(Y)
       of the off array budgeted at 1 %
     - ``trim`` (``array_off_re_pct``) at four corners and the ``at`` crossings, CI; the array
       in place in the extracted core (``array_off_core_pct``, stretch row), CI
     - met as measured: 0.20 to 0.53 %; the deck reads a schematic array. In place in the
       extracted core, with R2M's and M1's share: 0.71 to 1.41 % (``signoff sim``, four corners),
       about 1.1 % at ss_hot for the array alone; by hand, 1.27 % (pending
       ``trim_off_branch_drawn``)
   * - R2
     - corner drift uses up the trim's window
     - high
     - one strip width for every resistor, the switches' share in every branch and a pfet in
       R1's leg, branch values fitted to the 2.4 GHz ``.ac`` of the extracted core
     - ``trim`` at four corners, CI; crossings record
     - span 3.005 to 3.147 dB, met everywhere; step 0.0983 to 0.1017 dB, missed at ff_hot
       (pending ``trim_step``)
   * - R3
     - segment mismatch against the step margin
     - medium
     - none beyond the sizing: a 0.35 µm strip is what the C2 budget allows; the distribution
       is recorded
     - ``make trim-mismatch`` (100 seeds at tt)
     - 100 seeds at tt, core extracted: step_max median 0.1047 dB (0.1024 to 0.1116), over 0.1 dB on 100 of 100; span 3.052 to 3.133 dB, none under 3.0: the step misses on every die (pending ``trim_step_mismatch``)
   * - R4
     - detector offset against detector load
     - high
     - swap-and-average (R12); the block rows keep their limits on the residual
     - ``detcmp``, 30 seeds at tt, CI
     - residual σ after the swap-and-average: pair 0.027 mV (88 mV), 0.028 mV (60 mV), comparator 0.102 mV, together 0.108 mV: met (limits 1.5, 1.5, 1.2, 1.9); raw, SWAP low alone: together 19.1 mV σ, reported (stretch row)
   * - R5
     - the search truncates instead of rounding
     - high
     - HALF; with two searches h = cA + cB + 1, code = h >> 1, HALF = h & 1
     - ``cal`` at four corners, CI; review cases ``half_up`` and ``half_down``; the
       logic bench comes with the model
     - ``cal`` ends on 15 + HALF at tt (+0.0020 dB), 13 + HALF at ss_cold (+0.058), 18 at ss_hot (+0.024), 16 + HALF at ff_hot (−0.026); ``trim_half`` 0.479 to 0.491 of a step; review cases (test copies, balance moved by half a step with a kit resistor): balance 15.92 ends on 15 and 16, code 16, +0.0024 dB (14 + HALF, −0.041 planned: B decided one code higher); balance 14.92 ends on 14 + HALF, −0.0472 dB against −0.041
   * - R6
     - the shared current's 2nd harmonic biases peak detectors
     - medium
     - peak-to-peak detection, the positive peak of one output averaged with the negative peak
       of the other
     - ``lin`` (``h2_pct``) and ``cal`` at tt against the balance of ``trim``, CI
     - h2 0.86 % at 150 mV (``lin``, tt); ``cal`` at tt ends at 15 + HALF, +0.0020 dB, where ``trim`` puts the balance between 15 and 16 (balance code 15)
   * - R7
     - the comparator's sign not pinned down
     - high
     - DN on INP, DP on INN, Q = 1 when OUTN is larger; search B inverts Q
     - ``cmp`` (``cmp_sign``) at four corners, CI; review case ``r2m_off``
     - ``cmp_sign`` 1 at four corners; every ``cal`` ends within 0.06 dB; review case ``r2m_off`` (balance moved 5 codes up, to 20.41, test copy): both searches end on 20, 20 + HALF, −0.0007 dB against +0.009 planned
   * - R8
     - erratum in the seed paper's expanded drain gain
     - low
     - the model uses the factored form (22); the expanded form with the product term is a test
       only
     - ``tests/test_model.py`` (factored against expanded at 2.4 GHz); ``model`` bench at tt
       (rows ``model_gain_p_match``, ``model_gain_n_match``, ``model_phase_match``), CI
     - factored and corrected expanded forms agree, the erratum's sum far off (tests); the
       paper's forms read the gains ~0.5 dB high (they leave out gds); the model's nodal form
       with gds, Cgs, Cgd, M1's transcapacitance and the extracted couplings: −0.0003 and +0.0006 dB,
       −0.001° at tt (CI, da63d89)
   * - R9
     - wiring resistance unseen by capacitance-only extraction
     - medium
     - R2's common path and R1's leg in wide metal, at most 0.1 Ω each, printed by the layout
       script
     - ``make layout`` (``build/layout/wiring.txt``); ``trim`` on a copy of the extracted core
       with those ohms added
     - 0.087 Ω (R1's leg) and 0.083 Ω (R2's common path); span −0.17 % with them added (tt and
       ss_hot, ``doc/design-notes.md``)
   * - R10
     - phase under 170° at the slow corners
     - medium
     - the phase budgeted itself, ≥ 172° at ss_hot on the schematic
     - ``trim`` (``trim_phase``, ``trim_phase_drawn``) and ``cal`` at four corners, CI
     - ``trim`` phase at balance 175.01 to 175.67°, ``cal`` 174.75 to 175.35° (ss_hot the least); ≥ 172° at the slow corners met; the stretch row phase error ≤ 5° misses at ss_hot and ss_cold (5.245° and 5.03°)
   * - R11
     - code steps move the outputs' DC into the detectors
     - high
     - AC coupling with short bias time constants behind the crossbar
     - ``det`` (``det_dcstep``, ``det_turnon``) and ``wake`` at four corners, CI; review case
       ``rstn_at_vdd``
     - ``det_dcstep`` 0.19 to 0.32 µV at 200 ns, ``det_turnon`` 111 to 222 ns; ``wake`` ends on the same codes as ``cal`` at every corner, −0.026 to +0.058 dB, 1.885 µs; review case ``rstn_at_vdd`` (RSTN released at 100 ns as VDD becomes valid, test copy): both searches end on 15, 15 + HALF, +0.0020 dB, as at 500 ns
   * - R12
     - detector and comparator offsets six times the sizing (measured, 9 of 16 samples over
       1.0 dB)
     - high
     - swap-and-average: crossbar in ``balun_det``, search B with SWAP high and Q inverted
     - ``detcmp`` both states, 30 seeds; ``cal`` over 16 seeds (``imbalance_mismatch``), CI
     - ``imbalance_mismatch`` met: 16 samples −0.064 to +0.112 dB (CI, da63d89, the merged netlist; −0.052 to +0.088 dB on Magic's netlist, CI, 8010c42; was 9 of 16 outside 1.0 dB); raw offsets spread the two searches up to 31 codes apart (samples 2, 6, 7, 8, 11, 12, 13, 16 clip both, ending on 16)
   * - R13
     - the trim's window does not hold at the crossings (measured)
     - high
     - each drift term by its own ``.ac`` (``benches/trim_drift.sp``), then the fit on the
       extracted core; three attempts recorded
     - ``trim`` at four corners and the ``at`` crossings, CI; ``make trim-drift``; crossings
       record
     - ``doc/trim_drift.md`` (schematic): spread 3.0 %, loads through ω·R2·C2 40 %, switch
       capacitance 20 %, off conduction 12 %, pfet 8 %;
       span held, step missed at ff_hot and ff cold (pending ``trim_step``,
       ``trim_step_supply``, ``trim_step_ff_cold``); balance codes 13 to 18; ``make crossings``
       (core extracted, ``doc/crossings.md``): every block works at the seven crossings, every
       row met but the step, 0.1009 to 0.1025 dB at four of them (pending ``crossings_record``);
       span ≥ 3.009 dB, balance 12 to 18
   * - R14
     - decisions 100 ns after a code change, DC-step limit written at 200 ns
     - high
     - every decision within ⅛ step; equal couplings to both followers, 5 and 10 ns bias, 15 ns
       filter, 0.4 pF hold
     - ``det`` (``det_dec8`` … ``det_dec1``, ``det_swap``) at four corners, CI; review case
       ``bit3_edge``
     - worst decision error 0.046 of a step (bit 2 at ss_hot), all ≤ 0.037 elsewhere: met; review case ``bit3_edge``: balance moved to 8.30 with a kit resistor on an output (test copy): balance 8.28: both searches end on 8, the mean 8 + HALF, +0.0196 dB against +0.024 planned
   * - R15
     - residual budget did not fit; overrun bounded wrongly
     - high
     - residual ≤ 0.6 mV σ (``detcmp_residual``); balance within 16 ± 4 (``trim_balance``); the
       raw offsets reported, since the overrun is bounded by the balance's centring, not by
       their size
     - ``detcmp``, ``trim`` at four corners and crossings, CI; review case ``overrun``
     - residual 0.108 mV σ; balance codes 13 to 18 at the corners and ``at`` crossings; in the mismatch run (CI, da63d89) eight samples clip both searches and end on 16 with |imbalance| ≤ 0.112 dB: their balance lies within 1.13 codes of 16, and the error is that distance, inside the plan's bound |x − 16| + ½ step; review case ``overrun``: +8.05 mV (≈ 21 codes) planted at the comparator's INP in a test copy: A ends on 0 and B on 31 as planned, code 16, +0.0519 dB against +0.057 planned
   * - R16
     - the swap-average leaves a second-order error of one sign
     - medium
     - carried in the error budget (0.09 dB at D = 15) and in the model (the detectors' law on
       the trim map's amplitudes at both searches' ends)
     - review cases ``offset_p12`` and ``offset_m12``; the model with the same offsets at the
       comparator's pins (``make model-records``, ``doc/model.md``)
     - review cases: ±4.60 mV (≈ ±12 codes) planted at the comparator's INP in test copies: A and B end on 0 and 29 (+) and on 28 and 0 (−) against 2 and 26 planned, so the offset read 13 to 14 codes; they end on 15 (−0.047 dB) and 14 + HALF (−0.097 dB) against 14 + HALF and −0.091 dB planned with the 0.004·D² curvature; the **model** (the CI run on da63d89, small signal): 0 and 28, 28 and 0, both 14 + HALF, −0.0925 dB; with +8.05 mV (case ``overrun``) 0 and 31, code 16, +0.0574 dB against the transistors' +0.0519 dB
   * - R17
     - the crossbar's switches are in series with the 2.4 GHz path
     - medium
     - NMOS crossbar at VSS, θ ≤ 0.2 at ss_cold; both followers behind one coupling
     - ``swap_ac`` at four corners and 30 seeds (``det_load_p``, ``det_load_n``,
       ``swap_theta``, ``swap_gain_mm``), CI; ``cal`` phase at ss_hot
     - load 66.1 to 68.5 fF per output (worst state, off), θ 0.147 at ss_cold (0.218 at ss_hot, where no row is written), state-to-state path gain at most 0.079 % over 30 seeds: met; ``cal`` phase at ss_hot 174.75° (≥ 172°)
   * - C1
     - gain and phase on the extracted core were judged nowhere
     - medium
     - ``trim`` prints the gains and phase at the code nearest balance; rows on the drawn core
     - ``signoff/balun_core.toml`` (``trim_gain_p_drawn``, ``trim_gain_n_drawn``,
       ``trim_phase_drawn``), CI
     - ``signoff/balun_core.toml``: gains −5.29 to −4.99 dB, phase 175.01 to 175.67°, met; ``trim_span_drawn`` 3.005 dB at ss_hot, met; ``trim_step_drawn`` 0.1017 dB at ff_hot, missed (pending)
   * - C2
     - a repeat wake starts from powered-down detectors
     - medium
     - ``det_turnon`` from off; ``wake`` judges a second calibration after a one-clock RSTN pulse
     - ``det``, ``wake`` at four corners, CI
     - ``det_turnon`` 111 to 222 ns (≤ 400); ``wake`` −0.026 to +0.058 dB in 1.885 µs at every corner: met
   * - C3
     - load, supply and noise temperature unnamed
     - low
     - named in the datasheet
     - ``trim`` copies, ``noise``, 8486d53
     - extracted core: span 2.9997 dB, gates at VDD (ss_hot); no code balances, 1 nH per supply pin (tt); NF 5.48 dB at 290 K (ss_hot)
