# imago-split balun: datasheet

Self-calibrating 2.4 GHz common-source/drain active balun, SKY130 (sky130A), 1.62 to 1.98 V,
−40 to 85 °C. The RF core and its trim are drawn (`layout/draw_core.py`) and every figure that
holds the core is **extracted** for the core (Magic's capacitance extraction of the drawn core)
and **schematic** for the other blocks (hand-written cells with junction areas and estimated wire
loads); kit models, ngspice 45, the logic co-simulated through d_cosim. No figure here is from
the model (not built yet). Each figure names the run that made it.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | in | single-ended RF input from the LNA, 2.4 GHz; AC-coupled inside (C_IN, R_G bias tee) |
| OUTP | out | in-phase output, source of M1 (R2 with the trim) |
| OUTN | out | inverted output, drain of M1 (R1) |
| CLK | in | 20 MHz calibration clock |
| RSTN | in | low: reset (code 16, detectors on); rising: starts a calibration (a wake) |
| DONE | out | high when the calibration has ended; the detectors and comparator are then off |

The calibration needs the 2.4 GHz tone at RFIN while it runs; without it the search still ends
on time, on an arbitrary code.

## Calibration

At every RSTN rise the logic runs two successive-approximation searches of the 5-bit code,
three clock cycles a bit: search A with SWAP low, search B with SWAP high (the detectors' inputs
exchanged by a crossbar) and the comparator's sense inverted. They end on x − e and x + e (x the
balance, e the chain's offset in codes), and the code is set to their rounded mean: h = cA + cB +
1, code = h >> 1, HALF = h & 1 (a half-step branch). A search that runs past code 0 or 31 stops
there; two clipped searches give 16, so the error is bounded by the balance's distance from 16,
which the trim keeps within 16 ± 4 at every corner. DONE rises 1.875 µs after RSTN rises; the
detectors and comparator are then off and SWAP low.

## Results

The table of the sign-off run named in the README (`build/signoff/balun/spec/table.md`) is the
datasheet's table of results; it is copied into the README with the run that made it. Rows that
miss stand in `signoff/pending` with their figures.

## Blocks and their figures

Figures from the benches' logs of the sign-off run named in the README (`.ci/run` on a clean
clone of e523193): `trim` with the core extracted and its off-branch figure on a schematic array;
`det`, `swap_ac` and `detcmp` on the schematic detector and comparator; at the corners of
`signoff/balun.limits.toml`.

| block | figure | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| core | M1 current at the reset code (mA) | 4.40 | 2.90 | 3.90 | 6.52 | `trim` (operating point), extracted |
| trim | span at 2.4 GHz (dB) | 3.085 | 3.048 | 3.004 | 3.131 | `trim`, extracted |
| trim | largest step (dB) | 0.0996 | 0.0990 | 0.0983 | **0.1017** | `trim`, extracted |
| trim | balance code | 15 | 13 | 18 | 17 | `trim`, extracted |
| trim | gains OUTP / OUTN at balance (dB) | −4.99 / −5.03 | −5.16 / −5.15 | −5.06 / −5.03 | −5.29 / −5.26 | `trim`, extracted |
| trim | phase at balance (deg) | 175.67 | 175.37 | 175.01 | 175.38 | `trim`, extracted |
| trim | Re(Y) of the array all off, % of all on | 0.34 | 0.44 | 0.53 | 0.24 | `trim`, schematic array |
| detector pair | supply on / off (µA) | 17.2 / 0.36 | 12.2 / 0.34 | 15.4 / 0.45 | 22.3 / 0.37 | `det` |
| detector pair | gain d(DN−DP)/d(amplitude) at 88 mV | 0.378 | 0.456 | 0.355 | 0.276 | `det` |
| detector pair | turn-on from off (ns) | 136 | 222 | 167 | 111 | `det` |
| detector pair | settling, 1.5 dB step (ns) | 65.2 | 83.1 | 85.2 | 52.5 | `det` |
| detector pair | 8-code DC step, residual at 200 ns (µV) | 0.19 | 0.21 | 0.29 | 0.32 | `det` |
| detector pair | worst decision-instant error (code steps) | 0.005 | 0.032 | 0.046 | 0.037 | `det` |
| detector pair | load per output, worst state (fF) | 68.5 | 68.1 | 68.2 | 66.1 | `swap_ac` |
| crossbar | ω·R_on·C | 0.150 | 0.147 | 0.218 | 0.156 | `swap_ac` |

Offsets, 30 fixed-seed mismatch samples at tt (`detcmp`, schematic), σ referred to the RF
amplitude at 88 mV: after the swap-and-average, detector pair 0.027 mV, comparator 0.102 mV,
together 0.108 mV (budget 0.6 mV); raw, with SWAP low alone, detector pair 7.5 mV, comparator
17.4 mV (6.2 mV at its pins), together 19.1 mV. The raw offset moves the two searches apart and
may clip them, which the mean absorbs; it needs no budget while the balance is centred.

After calibration (`cal`, extracted core): imbalance +0.0020 dB at tt, −0.026 to +0.058 dB over the
four corners (codes 13 + HALF to 18), and −0.052 to +0.088 dB over 16 fixed-seed mismatch samples
at tt, in 1.875 µs; the wake after a one-clock RSTN pulse ends on the same codes in 1.885 µs.
Gains −5.31 to −5.03 dB, phase 174.75 to 175.35° (`cal`, `wake`; the sign-off run named in the
README).

Noise figure from 50 Ω, estimated from `.noise` of the RF path at code 16 with HALF off and the
detector pair powered down (ngspice has no periodic noise analysis), compression at 150 mV peak
and 2nd harmonic: see the README's table (`noise`, `lin`).

The core current follows the constant-gm reference, which holds gm (and so the gains) over
corners and lets the current move: 2.9 to 6.5 mA at the reset code, against the 4.5 to 5.5 mA
that the architecture budgets, which holds at tt only.

The trim under mismatch (`make trim-mismatch`: `trim` over 100 fixed mismatch seeds at tt, core
extracted, `doc/trim_mismatch.md`): the largest step has median 0.1047 dB, 10 % 0.1033, 90 %
0.1068, range 0.1024 to 0.1116 dB, over 0.1 dB on 100 of 100 samples; the span 3.052 to 3.133 dB
(median 3.086), under 3.0 dB on none. The strips' mismatch widens the steps on every die (review
finding R3): the calibrated imbalance moves by half the largest step at most, 0.056 dB.
The crossings (`make crossings`, `doc/crossings.md`, tree at bdfb173, core extracted, the
other blocks schematic): `trim`, `det`, `cmp`, `startup` and the bias bench run at all seven and
meet every row but the trim's step, 0.1020 dB at ss with res and cap low at −40 °C, 0.1009 at
85 °C, 0.1017 at ff hot with 1.62 V and 0.1025 at ff cold; span 3.009 to 3.146 dB, balance
codes 12 to 18 (`signoff/pending`, `crossings_record`).

## Curves

![Imbalance against trim code](trim.png)

`doc/trim.png`: imbalance at 2.4 GHz against code at each corner (`trim`, extracted core, HALF
off), made by `scripts/plots.py` from the sign-off run's folders.

![Calibration at tt](cal.png)

`doc/cal.png`: the trim code, SWAP and HALF during the first calibration from power-up and
during a wake after a one-clock RSTN pulse (`wake`, tt, extracted core), made by
`scripts/plots.py`.

![The drawn core](layout.png)

`doc/layout.png`: `balun_core` with its trim array as drawn by `layout/draw_core.py`
(`make layout-png`): R1's pfet at the top on VDD, R1's strips on OUTN, M1 in the middle, R2M and
the branches on OUTP with the switch row at the VSS end; 7738 µm², DRC and LVS clean
(`signoff run signoff/balun_core.toml`).

![gm/ID of the kit's devices](gmid.png)

`doc/gmid.png`: gm/ID curves of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the lengths the
cells use, from `scripts/gmid.py --plot` (kit models, tt, 27 °C).
