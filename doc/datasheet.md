# imago-split balun: datasheet (first cut, schematic)

Self-calibrating 2.4 GHz common-source/drain active balun, SKY130 (sky130A), 1.62 to 1.98 V,
−40 to 85 °C. Every figure on this page is **schematic**: the hand-written cells of `cells/` with
their junction areas and estimated wire loads, kit models, ngspice 45, the logic co-simulated
through d_cosim. No figure here is from the model (not built yet) or from an extracted layout
(the core is not drawn yet). Each figure names the run that made it.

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

## Results

The table of the sign-off run named in the README (`build/signoff/balun/spec/table.md`) is the
datasheet's table of results; it is copied into the README with the run that made it. Rows that
miss stand in `signoff/pending` with their figures.

## Blocks and their figures

Figures from `signoff sim signoff/balun.toml BENCH` runs of the present cells unless a row says
otherwise; corners are those of `signoff/balun.limits.toml`.

| block | figure | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| core | M1 current at the reset code after start-up (mA) | 5.06 | 3.35 | 4.50 | 7.43 | `startup` (both ramps alike) |
| trim | span at 2.4 GHz (dB) | 3.020 | 3.024 | **2.959** | 3.089 | `trim` |
| trim | largest step (dB) | 0.0976 | 0.0978 | 0.0962 | 0.0998 | `trim` |
| trim | gains OUTP / OUTN at balance (dB) | −4.93 / −4.90 | −5.02 / −5.03 | −4.91 / −4.90 | −5.24 / −5.29 | `trim` |
| trim | phase at balance (deg) | 176.81 | 176.99 | 176.71 | 176.45 | `trim` |
| trim | Re(Y) of the array all off, % of all on | 0.77 | **1.06** | **1.31** | 0.50 | `trim` |
| detector pair | supply on / off (µA) | 17.2 / 0.25 | 12.2 / 0.24 | 15.4 / 0.32 | 22.2 / 0.26 | `det` |
| detector pair | gain d(DN−DP)/d(amplitude) at 88 mV | 0.42 | 0.51 | 0.41 | 0.31 | `det` |
| detector pair | turn-on from off (ns) | 161 | 231 | 200 | 141 | `det` |
| detector pair | settling, 1.5 dB step (ns) | 73.5 | 93.4 | 96.0 | 59.6 | `det` |
| detector pair | 8-code DC step, residual at 200 ns (µV) | 2.0 | 3.1 | 3.3 | 0.7 | `det` |
| comparator | decision at ~2 mV (ns) | 1.02 | 1.98 | 1.50 | 0.74 | `cmp` |
| comparator | supply, clock low (µA) | 0.0006 | 0.0012 | 0.0023 | 0.19 | `cmp` |
| detector + comparator | offset σ referred to amplitude, 88 mV (mV) | 12.1 | | | | `detcmp`, 30 samples at tt |

Offsets, 30 fixed-seed mismatch samples at tt (`detcmp`): detector pair σ 6.1 mV at 88 mV and
8.3 mV at 60 mV, comparator σ 11 mV referred to amplitude (4.4 mV at its pins), together
12.1 mV: four to nine times their budgets, so the imbalance after calibration over mismatch
misses 1.0 dB (listed in `signoff/pending`; the cause is in `doc/design-notes.md`).

Noise figure from 50 Ω, estimated from `.noise` of the RF path at code 16 with HALF off
and the detector pair powered down, as in operation after a calibration (ngspice has no
periodic noise analysis): 4.29 dB at
tt, 4.72 ss_cold, 4.89 ss_hot, 4.03 ff_hot (`noise`). Compression at 150 mV peak: 0.034 dB
(worse output, `lin`, tt); 2nd harmonic 0.81 %.

The core current follows the constant-gm reference, which holds gm (and so the gains) over
corners and lets the current move: 3.3 to 7.4 mA, against the 4.5 to 5.5 mA that the
architecture budgets, which holds at tt only.

## Curves

![Imbalance against trim code](trim.png)

`doc/trim.png`: imbalance at 2.4 GHz against code at each corner (`trim`, HALF off), made by
`scripts/plots.py` from the sign-off run's folders.

![Calibration at tt](cal.png)

`doc/cal.png`: the trim code during the first calibration from power-up and during a wake
after a one-clock RSTN pulse (`wake`, tt), made by `scripts/plots.py`.

![gm/ID of the kit's devices](gmid.png)

`doc/gmid.png`: gm/ID curves of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the lengths the
cells use, from `scripts/gmid.py --plot` (kit models, tt, 27 °C).
