# Review table: design-review findings R1 to R11

The findings of the plan's design review (one round, by reading), the test or run that covers
each in this project, and its result. All figures are schematic (cells of `cells/` with their
estimated wire loads, kit models, ngspice 45), from `signoff sim signoff/balun.toml BENCH`
runs of the present cells at each corner (`--samples 0`, or 30 samples at tt for `detcmp`);
the bench named in each row is the run that made its figures. A run that
shows a finding still open is listed here as a miss and stands in `signoff/pending`.

| finding | test or run | result | status |
|---|---|---|---|
| R1 off trim branches conduct at 2.4 GHz | `trim` (`array_off_re_pct`: Re(Y) of the array, all off, per cent of all on; `span_10m_db` against `span_db`) | Re(Y) all off: 0.77 % tt, 0.50 % ff_hot, **1.06 % ss_cold, 1.31 % ss_hot** (budget 1 %). Span at 10 MHz 3.14 dB against 3.02 dB at 2.4 GHz (tt): the review's test of spans within 1 % is not met, by design, since the branch values are pre-distorted so that the 2.4 GHz steps are equal (R2's fix); the leakage itself is read from Re(Y) | open at ss_cold and ss_hot (`trim_off_branch` pending) |
| R2 corner drift uses up the trim window | `trim` at the four corners (rows `trim_span`, `trim_step`) | span 3.020 tt, 3.024 ss_cold, **2.959 ss_hot**, 3.089 ff_hot dB; largest step 0.0976, 0.0978, 0.0962, 0.0998 dB | met at tt; span open at ss_hot (`trim_span` pending); crossings not run |
| R3 segment mismatch against the step margin | a make target running `trim` over ≥ 100 mismatch seeds | not built yet | pending (`R3_trim_mismatch`) |
| R4 detector offset against detector load | `detcmp` (30 fixed-seed mismatch samples of `balun_det` with `balun_cmp`, both inputs from one split source at 60 and 88 mV) | σ over 30 samples at tt: detector pair 6.1 mV (88 mV) and 8.3 mV (60 mV), comparator 11 mV referred to amplitude (4.4 mV at its pins), together 12.1 mV; budgets 1.5, 1.2 and 1.9 mV | **open**: four to nine times the budgets (`det_offset`, `det_offset_60`, `cmp_offset`, `detcmp_offset`, `imbalance_mismatch` pending) |
| R5 search truncates instead of rounding | `cal` at tt on transistors: HALF on after the search; the logic bench's sweep of the balance point comes with the logic bench | code 15 with HALF on after the search, imbalance −0.024 dB (tt); at code 16 with HALF off it was +0.026 dB, so 15.5 steps is the rounded balance (16.5 would give +0.075 dB) | rounding shown at tt on transistors; the logic bench's sweep comes with the logic bench |
| R6 2nd harmonic biases peak detectors | `lin` (`h2_pct`); `cal` at tt against the balance of `trim` | h2 0.81 % of the fundamental at 150 mV (`lin`, tt). At code 16 with HALF off the transient at 150 mV reads +0.0259 dB (`cal`, before reset rises) against +0.0253 dB from `trim`'s small-signal `.ac`; `trim`'s zero crossing is at code 15.74, and `cal` ends at 15 + HALF (15.5 steps), −0.0235 dB, the nearer half step | met at tt |
| R7 comparator sign | `cmp` (OUTN 0.5 dB above OUTP gives Q = 1, reversed Q = 0); `cal` at tt ends at balance | `cmp_sign` = 1 at all four corners (Q = 1 with OUTN 0.5 dB larger, Q = 0 reversed, ~2 mV at the comparator); decision 0.74 to 1.98 ns; `cal` ends within 0.07 dB of balance at all four corners | met; `cal` with R2M 0.5 dB off not run |
| R8 erratum in the seed paper's expanded drain gain | the model's tests (factored against expanded form; gains and phase against `trim`) | not built yet: the model comes next | pending (`balun:spec:model_agreement`, `model`) |
| R9 wiring resistance not seen by C-only extraction | the layout script's report of R2's common path and R1's leg; `trim` on the extracted core | not built yet: the core is not drawn | pending (`balun_core_drawn`) |
| R10 phase under 170° at the slow corners | `trim` phase at the code nearest balance, four corners (rows `trim_phase`, `phase_slow_budget` ≥ 172° at ss_cold and ss_hot); `cal` phase at each corner | `trim` phase at balance 176.81 tt, 176.99 ss_cold, 176.71 ss_hot, 176.45 ff_hot deg; `cal` phase 176.81, 176.81, 176.56, 176.36 deg | met on the schematic (≥ 172° at the slow corners); extracted core not built |
| R11 code steps move the outputs' DC | `det` (1.5 dB steps, 8-code DC steps under the tone, turn-on from off); `wake` (a second calibration after a one-clock RSTN pulse) | `det`: 1.5 dB step settled in 73.5 (tt) to 96 ns (ss_hot); 8-code DC step residual 0.7 to 3.3 µV at 200 ns; turn-on from off 141 to 231 ns; `wake` (one-clock RSTN pulse after DONE): the second calibration ends at −0.023 (tt), +0.040 (ss_cold), +0.062 (ss_hot), −0.001 dB (ff_hot), the same codes as the first, in 1.735 µs | met at the corners run; `cal` with RSTN released at VDD valid not run |

Not run yet, though named by the review: `cal` with R1 scaled by ±½ step (R5), `cal` with R2M
0.5 dB off (R7), `cal` with RSTN released right at VDD valid (R11), and the crossings of R2
(ss with res low, ff with res high, ff hot at 1.62 V).
