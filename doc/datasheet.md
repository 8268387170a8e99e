# imago-split balun: datasheet

Self-calibrating 2.4 GHz common-source/drain active balun, SKY130 (sky130A), 1.62 to 1.98 V,
−40 to 85 °C. Every figure says where it comes from: **extracted** for the core (the drawn
`balun_core` with its trim through Magic's capacitance extraction; in the whole-IP benches with
each device's fingers merged into one instance, `scripts/merge_fingers.py`), **schematic** for the
other blocks (hand-written cells with junction areas and estimated wire loads; kit models, ngspice
45, the logic co-simulated through d_cosim), or **model** (`model/balun_model.py`). Each figure
names the run that made it; "the CI run" is `.ci/run` on a clean clone of da63d89 (2026-12-26),
whose table the README copies.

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

## Load and supply

**Load.** Every figure of the RF path (the benches with the core) is for this load on each output:
its detector and two 10 × 0.15 µm nfet_01v8 mixer switch gates behind a 1 pF MIM, biased at VDD/2
through 20 kΩ (`benches/loads.spice`), and 15 fF of estimated route. The gates' bias moves the
trim's span, which at ss_hot is 3.0042 dB with this load, 0.004 dB above its limit. Copies of
`trim` outside CI (8486d53, ss_hot, core extracted, detector pair off) gave 3.0010 dB with the
gates at VDD behind the same 1 pF, 2.9997 dB with the gates at VDD behind 20 pF, under the 3 dB
limit, and 3.0148 dB with them at 0 V behind 20 pF; the balance stayed at code 18, the gains within
0.004 dB and the phase at 175.01°.

**Supply.** Every figure is for ideal supplies at the pins, with RFIN's source and the mixer
returned to the same VSS. The core's 2.4 GHz current returns through VDD and VSS and the IP has no
decoupling of its own, so an impedance at either pin adds to R1 or R2. Copies of `trim` outside CI
(8486d53, tt, core extracted; the IP behind the inductors, the source and the mixer loads on the
ideal ground), against code 15 and 175.7° with ideal supplies:

| at the pins | balance | phase |
|---|---|---|
| 1 nH in VDD and in VSS, nothing beside the IP | none: +0.25 to +1.87 dB over the 32 codes | 168.6° at code 16 |
| the same with 100 pF from VDD to VSS beside the IP | code 10 | 176.3° |
| 1 nH in VDD with 100 pF to VSS, VSS ideal | code 16 | 174.8° |
| 1 nH in VSS, VDD ideal, nothing beside the IP | code 17 | 150.9° |

So VDD needs decoupling to VSS beside the IP, and VSS a low-inductance return shared with the
source and the mixer: with 1 nH in both pins and 100 pF beside the IP the balance moved to code 10,
outside the 16 ± 4 that the calibration's error bound assumes (Operation), where 1 nH in VDD alone
with the same 100 pF left it at code 16. No run had 1 nH in VSS alone with 100 pF.

## Operation

**Reset.** While RSTN is low the logic holds code 16 with HALF off, SWAP low, DET_EN high (the
detectors run during reset, so they have settled when it ends), CMP_CLK low and DONE low. RSTN
low acts at once, also in the middle of a search; its release passes a two-stage synchroniser.

**The two searches.** From the fourth clock after RSTN rises the logic runs two
successive-approximation searches of the 5-bit code, bits 4 to 0, about three clocks a bit (trial
code set, CMP_CLK high on the last clock, Q taken on the next edge): search A with SWAP low,
search B with SWAP high (a crossbar exchanges the detectors' inputs) and the comparator's sense
inverted; between them the code returns to 16. Each search keeps the largest code that does not
look too high, so search A ends on the floor of x − e and search B on the floor of x + e (x the
balance, e the chain's offset, both in codes). The code is then set to their rounded mean: h =
cA + cB + 1, code = h >> 1, HALF = h & 1 (a branch of half a step). A search that runs past code 0
or 31 stops there, and two clipped searches give 16, so the error is bounded by the balance's
distance from 16, which the trim keeps within 16 ± 4 at every corner and crossing.

**Done.** DONE rises 37 or 38 clock periods after RSTN rises, by RSTN's phase against CLK (1.875
µs in `cal`); then SWAP, DET_EN and CMP_CLK fall, the detectors and comparator power down and
still load the outputs, and the code holds until the next RSTN low.

**Wake.** Each RSTN low starts everything again. From a one-clock pulse after DONE the detectors
start from off; the first decision comes at least 400 ns after DET_EN rises (`wake`: the second
calibration ends on the same codes as the first).

**Without the tone.** The calibration needs the 2.4 GHz tone at RFIN while it runs. Without it
the detectors see only their offset; the searches still end on time (DONE at 37 or 38 periods),
on a code set by the offset (the logic bench's no-tone cases, `rtl/balun_cal_tb.sv`).

## Results

The table of the CI run (`build/signoff/balun/spec/table.md`, copied with a column that says what
the core was in the row's bench; signoff's status column says "on the schematic" for every
simulated row of this configuration). Rows that miss stand in `signoff/pending` with their
figures: the trim's largest step, 0.1017 dB at ff_hot (0.1025 dB at ff and −40 °C), against 0.1
dB. Stretch rows gate nothing; one of them, the off trim array in place in the extracted core,
reads 1.41 % at ss_hot with R2M's and M1's share, about 1.1 % for the drawn array alone against
the 1 % that the schematic array meets (`trim_off_branch_drawn` in `signoff/pending`). Every row
of the RF path is for the load and the ideal supplies of *Load and supply*; the stretch noise
figure takes the source's noise at the corner's temperature, not at 290 K (its paragraph under
*Blocks*).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Core |
|---|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, source output OUTP, after calibration | at least -8 | -5.28 | dB | ff_hot | -5.28 | -5.036 | met on the schematic | extracted |
| Gain at 2.4 GHz, drain output OUTN, after calibration | at least -8 | -5.306 | dB | ff_hot | -5.306 | -5.034 | met on the schematic | extracted |
| Main function, typical: amplitude imbalance after calibration | at least -1, at most 1 | 0.002 | dB | tt | 0.002 | 0.002 | met on the schematic | extracted |
| Amplitude imbalance after calibration, every corner | at least -1, at most 1 | 0.0583 | dB | ss_cold | -0.0258 | 0.0583 | met on the schematic | extracted |
| Amplitude imbalance after calibration, offsets included, fixed-seed mismatch run | at least -1, at most 1 | 0.1121 | dB | tt sample 7 | -0.0644 | 0.1121 | met on the schematic | extracted |
| Amplitude imbalance before trim, at the reset code (reported only) | no limit | 0.053 | dB | tt | -0.17 | 0.3058 | measured on the schematic (stretch) | extracted |
| Phase difference OUTN against OUTP at 2.4 GHz | at least 170, at most 190 | 174.75 | deg | ss_hot | 174.75 | 175.35 | met on the schematic | extracted |
| Stretch: phase error from 180 degrees | at most 5 | 5.245 | deg | ss_hot | 4.651 | 5.245 | missed on the schematic (stretch) | extracted |
| Calibration done after reset release, 20 MHz clock | at most 2 | 1.8751 | us | ss_cold | 1.875 | 1.8751 | met on the schematic | extracted |
| Mean supply current while calibrating | at most 7 | 5.2797 | mA | tt | 5.2797 | 5.2797 | met on the schematic | extracted |
| Imbalance range of the 5-bit trim at 2.4 GHz | at least 3 | 3.0042 | dB | ss_hot | 3.0042 | 3.1306 | met on the schematic | extracted |
| Largest imbalance step between adjacent trim codes at 2.4 GHz | at most 0.1 | 0.1017 | dB | ff_hot | 0.0983 | 0.1017 | missed on the schematic | extracted |
| Gain change at 150 mV peak input against small signal, worse output | at least -1, at most 1 | 0.0361 | dB | tt | 0.0361 | 0.0361 | met on the schematic | extracted |
| Stretch: noise figure from 50 ohm, estimated from .noise | at most 12 | 4.84 | dB | ss_hot | 4.01 | 4.84 | met on the schematic (stretch) | extracted |
| Core current after a supply ramp, reference started alone | at least 1 | 3.3268 | mA | ss_cold tramp=1e-06 | 3.3268 | 7.5021 | met on the schematic | extracted |
| Model's calibrated imbalance minus the transistors' | at least -0.2, at most 0.2 | 0.0048 | dB | tt | 0.0048 | 0.0048 | met on the schematic | extracted |
| Self-checking logic bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | none (RTL) |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | none (RTL) |
| Setup slack, slow corner, 5% derate | at least 0 | 28.026 | ns | tt | 28.026 | 28.026 | met | none (routed logic) |
| Hold slack, slow corner, 5% derate | at least 0 | 0.84 | ns | tt | 0.84 | 0.84 | met | none (routed logic) |
| Setup slack, fast corner, 5% derate | at least 0 | 35.037 | ns | tt | 35.037 | 35.037 | met | none (routed logic) |
| Hold slack, fast corner, 5% derate | at least 0 | 0.234 | ns | tt | 0.234 | 0.234 | met | none (routed logic) |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | none (routed logic) |
| Imbalance after a second calibration, woken by a one-clock RSTN pulse after DONE | at least -1, at most 1 | 0.0584 | dB | ss_cold | -0.0259 | 0.0584 | met on the schematic | extracted |
| Second calibration done within 2 us of its reset release | at most 2 | 1.8851 | us | ss_cold | 1.885 | 1.8851 | met on the schematic | extracted |
| Gain at 2.4 GHz, OUTP, at the code nearest balance (.ac of the RF path) | at least -8 | -5.289 | dB | ff_hot | -5.289 | -4.992 | met on the schematic | extracted |
| Gain at 2.4 GHz, OUTN, at the code nearest balance (.ac of the RF path) | at least -8 | -5.257 | dB | ff_hot | -5.257 | -5.028 | met on the schematic | extracted |
| Phase OUTN against OUTP at 2.4 GHz, code nearest balance (.ac of the RF path) | at least 170, at most 190 | 175.01 | deg | ss_hot | 175.01 | 175.67 | met on the schematic | extracted |
| Phase at the slow corners, schematic, with room for the layout's capacitance | at least 172, at most 190 | 175.01 | deg | ss_hot | 175.01 | 175.37 | met on the schematic | extracted |
| Real admittance of the trim array with every branch off, per cent of all on (R1) | at most 1 | 0.532 | % | ss_hot | 0.236 | 0.532 | met on the schematic | extracted |
| Reported: real admittance of the off trim array in place in the extracted core, per cent of all on, with R2M's and M1's share | at most 1 | 1.41 | % | ss_hot | 0.714 | 1.41 | missed on the schematic (stretch) | extracted |
| Imbalance change when the detectors power down (small signal, code 16) | at least -0.02, at most 0.02 | 0.0024 | dB | ss_cold | -0.0002 | 0.0024 | met on the schematic | extracted |
| Detector pair settled to 1 % of a 1.5 dB step, from DET_EN rising with the pair off | at most 400 | 221.7 | ns | ss_cold | 110.72 | 221.7 | met on the schematic | schematic (no core) |
| Detector pair settled to 1 % after a 1.5 dB amplitude step, rising and falling (R11) | at most 200 | 85.2 | ns | ss_hot | 52.5 | 85.2 | met on the schematic | schematic (no core) |
| Detector pair's residual 200 ns after the DC step of an 8-code change (R11) | at most 20 | 0.31982 | uV | ff_hot | 0.19058 | 0.31982 | met on the schematic | schematic (no core) |
| Detector pair supply current, on | at most 300 | 22.286 | uA | ff_hot | 12.249 | 22.286 | met on the schematic | schematic (no core) |
| Detector pair supply current, powered down | at most 1 | 0.45176 | uA | ss_hot | 0.33757 | 0.45176 | met on the schematic | schematic (no core) |
| Bias block supply current, core at the reset code | at most 600 | 419.18 | uA | ff_hot | 191.36 | 419.18 | met on the schematic | extracted |
| Core current within 1 % of its final value after VDD is valid (100 ns ramp) | at most 400 | 272 | ns | ss_cold | 136 | 272 | met on the schematic | extracted |
| Code nearest balance at 2.4 GHz, 16 +- 4 (the swap-and-average's overrun bound, R15) | at least 12, at most 20 | 13 |  | ss_cold | 13 | 18 | met on the schematic | extracted |
| Trim range at 2.4 GHz, ss hot and ff hot at both supply ends | at least 3 | 3.0042 | dB | ss_hot vdd=1.62 | 3.0042 | 3.1333 | met on the schematic | extracted |
| Trim range at 2.4 GHz, ff at -40 C and 1.98 V | at least 3 | 3.1463 | dB | ff_hot temp=-40 | 3.1463 | 3.1463 | met on the schematic | extracted |
| Largest trim step at 2.4 GHz, ss hot and ff hot at both supply ends | at most 0.1 | 0.1017 | dB | ff_hot vdd=1.62 | 0.0983 | 0.1017 | missed on the schematic | extracted |
| Largest trim step at 2.4 GHz, ff at -40 C and 1.98 V | at most 0.1 | 0.1025 | dB | ff_hot temp=-40 | 0.1025 | 0.1025 | missed on the schematic | extracted |
| Off trim array's real admittance, per cent of all on, ss hot and ff hot at both supply ends | at most 1 | 0.532 | % | ss_hot vdd=1.62 | 0.236 | 0.532 | met on the schematic | extracted |
| Off trim array's real admittance, per cent of all on, ff at -40 C and 1.98 V | at most 1 | 0.199 | % | ff_hot temp=-40 | 0.199 | 0.199 | met on the schematic | extracted |
| Code nearest balance, ss hot and ff hot at both supply ends, 16 +- 4 | at least 12, at most 20 | 18 |  | ss_hot vdd=1.62 | 16 | 18 | met on the schematic | extracted |
| Code nearest balance, ff at -40 C and 1.98 V, 16 +- 4 | at least 12, at most 20 | 14 |  | ff_hot temp=-40 | 14 | 14 | met on the schematic | extracted |
| HALF against the step from code 16 to 17 at 2.4 GHz (the rounding of R5) | at least 0.45, at most 0.55 | 0.479 |  | ss_hot | 0.479 | 0.491 | met on the schematic | extracted |
| Q = 1 with OUTN 0.5 dB larger, Q = 0 with OUTP 0.5 dB larger, at every clock, through the detector pair (R7) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic (no core) |
| CMP_CLK rising to Q at 50 %, 0.5 dB input (~2 mV at the comparator), worse sign | at most 10 | 2.05 | ns | ss_cold | 0.75 | 2.05 | met on the schematic | schematic (no core) |
| Comparator supply current, CMP_CLK low, 300 ns after a decision | at most 1 | 0.18806 | uA | ff_hot | 0.00082065 | 0.18806 | met on the schematic | schematic (no core) |
| Detector pair offset referred to the RF amplitude, equal 88 mV inputs, after the swap-and-average (R4, R12) | at most 1.5 | 0.026954 | mV | tt, sigma of 30 samples | 0.026954 | 0.026954 | met on the schematic | schematic (no core) |
| Detector pair offset referred to the RF amplitude, equal 60 mV inputs, after the swap-and-average (R4, R12) | at most 1.5 | 0.028161 | mV | tt, sigma of 30 samples | 0.028161 | 0.028161 | met on the schematic | schematic (no core) |
| Comparator offset referred to the RF amplitude through the detector gain, after the swap-and-average (R4, R12) | at most 1.2 | 0.10188 | mV | tt, sigma of 30 samples | 0.10188 | 0.10188 | met on the schematic | schematic (no core) |
| Detector pair and comparator together, referred to the RF amplitude at 88 mV, after the swap-and-average (R4, R12) | at most 1.9 | 0.10755 | mV | tt, sigma of 30 samples | 0.10755 | 0.10755 | met on the schematic | schematic (no core) |
| The offset search of detcmp ended inside its +-128 mV range | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | schematic (no core) |
| DN - DP off its settled value at the bit-3 decision, 100 ns after an 8-code change (DC and amplitude), in code steps (R14) | at most 0.125 | 0.036657 |  | ff_hot | 0.0027977 | 0.036657 | met on the schematic | schematic (no core) |
| The same at the bit-2 decision, after a 4-code change, kickback of the decision before included (R14) | at most 0.125 | 0.046317 |  | ss_hot | 0.0037604 | 0.046317 | met on the schematic | schematic (no core) |
| The same at the bit-1 decision, after a 2-code change (R14) | at most 0.125 | 0.034896 |  | ff_hot | 0.00022523 | 0.034896 | met on the schematic | schematic (no core) |
| The same at the bit-0 decision, after a 1-code change (R14) | at most 0.125 | 0.035156 |  | ff_hot | 0.0022582 | 0.035156 | met on the schematic | schematic (no core) |
| The same at bit 4 of search B, 200 ns after the return to code 16 with SWAP rising (R14) | at most 0.125 | 0.035444 |  | ff_hot | 0.0046006 | 0.035444 | met on the schematic | schematic (no core) |
| Capacitance of the detector pair and crossbar at OUTP, worst of SWAP low, high and off, 2.4 GHz (R17) | at most 70 | 68.475 | fF | tt | 66.092 | 68.475 | met on the schematic | schematic (no core) |
| Capacitance of the detector pair and crossbar at OUTN, worst of SWAP low, high and off, 2.4 GHz (R17) | at most 70 | 68.475 | fF | tt | 66.092 | 68.475 | met on the schematic | schematic (no core) |
| omega*R_on*C across the crossbar's on switches, worst path, 2.4 GHz (R17) | at most 0.2 | 0.14727 |  | ss_cold | 0.14727 | 0.14727 | met on the schematic | schematic (no core) |
| Largest difference between the two SWAP states' path gains to one follower gate, every mismatch sample (R17) | at most 0.2 | 0.079014 | % | tt sample 7 | 0.0024512 | 0.079014 | met on the schematic | schematic (no core) |
| Detector pair and comparator after the swap-and-average, referred to the RF amplitude at 88 mV (R12, R15) | at most 0.6 | 0.10755 | mV | tt, sigma of 30 samples | 0.10755 | 0.10755 | met on the schematic | schematic (no core) |
| Reported: detector pair and comparator with SWAP low alone, before the average; the overrun it can cause is bounded by the balance's centring (R15) | at most 1.9 | 19.128 | mV | tt, sigma of 30 samples | 19.128 | 19.128 | missed on the schematic (stretch) | schematic (no core) |
| Model's gain at OUTP minus the .ac's, reset code (R8) | at least -0.05, at most 0.05 | -0.0003 | dB | tt | -0.0003 | -0.0003 | met on the schematic | extracted |
| Model's gain at OUTN minus the .ac's, reset code (R8) | at least -0.05, at most 0.05 | 0.0006 | dB | tt | 0.0006 | 0.0006 | met on the schematic | extracted |
| Model's phase OUTN against OUTP minus the .ac's, reset code (R8) | at least -1, at most 1 | -0.001 | deg | tt | -0.001 | -0.001 | met on the schematic | extracted |

## Blocks and their figures

From the benches' logs of the CI run: `trim` with the core extracted and its off-branch figure on a
schematic array; `det`, `swap_ac` and `detcmp` on the schematic detector and comparator; at the
corners of `signoff/balun.limits.toml`.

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

After calibration (`cal`, extracted core, the CI run): imbalance +0.0020 dB at tt, −0.026 to
+0.058 dB over the four corners (codes 13 + HALF to 18), and −0.064 to +0.112 dB over 16
fixed-seed mismatch samples at tt, in 1.875 µs; the wake after a one-clock RSTN pulse ends on the
same codes in 1.885 µs (`wake`). Gains −5.31 to −5.03 dB, phase 174.75 to 175.35°. The mismatch
samples draw once per device of the merged netlist where Magic's netlist drew once per finger (the
same spread, other draws): on Magic's netlist the same seeds gave −0.052 to +0.088 dB (CI on
8010c42).

Noise figure from 50 Ω, estimated from `.noise` of the RF path at code 16 with HALF off and the
detector pair powered down (ngspice has no periodic noise analysis): see the README's table
(`noise`). It takes the source's noise at the simulation's temperature, not at the standard 290 K,
so at 85 °C it reads below the standard figure and at −40 °C above it. Referred to 290 K,
`F290 = 1 + (F_T - 1)*T/290` with F_T the factor as printed and T the corner's in kelvin, on the
same `.noise` densities (`signoff sim signoff/balun.toml noise` on 8486d53, outside CI, core
extracted), it is 4.34 dB at tt (4.25 as printed), 4.07 at ss_cold (4.67), 5.48 at ss_hot (4.84)
and 4.59 at ff_hot (4.01); the 12 dB stretch limit holds either way.
Compression at 150 mV peak and 2nd harmonic: see the README's table (`lin`).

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

## Model

`model/balun_model.py` takes its parameters from block runs that the `model` bench makes at the
corner through the same netlists (the CI run, tt, core extracted): M1's operating point through a
replica at its measured terminal voltages (gm 40.05 mS, gmb 4.89 mS, gds 2.00 mS, Cgs 61.9 fF,
Cgd 55.3 fF, transcapacitance 34.2 fF), R1 and C1 from the admittance at OUTN (48.8 Ω, 245 fF),
R2 and C2 from that at OUTP (48.3 Ω at code 16, 58.5 Ω at code 0, 40.5 Ω at code 31; 255 fF), the
extracted couplings between G, OUTP and OUTN, the trim map from the `.ac`, h2 from a short
transient, the detector pair's law from a short run, and `.noise`.

| figure (tt) | model | transistors | note |
|---|---|---|---|
| pole of OUTP, paper (7) | 41.0 GHz | | (8) without 1/R2: 28.1 GHz |
| pole of OUTN, R1·C1 | 13.3 GHz | | paper (28): 10.1 GHz, (30): 14.3 GHz |
| low-frequency gains, paper (32), (33) | 0.610, −0.616 | | balanced attenuation; the paper's worked example gives 0.625 (`tests/test_model.py`) |
| gains at 2.4 GHz, paper (6) and factored (22) | −4.31, −4.22 dB | −4.83, −4.77 dB (`.ac`, code 16) | the paper's forms leave out gds, Cgs, Cgd |
| gains at 2.4 GHz, nodal form | −4.828, −4.769 dB | −4.827, −4.770 dB | rows `model_gain_p_match`, `model_gain_n_match` (R8) |
| phase at 2.4 GHz, nodal form | 175.50° | 175.51° | row `model_phase_match` |
| trim span, paper's forms on R2(code) | 3.023 dB | 3.085 dB | |
| calibrated imbalance | +0.0068 dB (15 + HALF) | +0.0020 dB (15 + HALF, `cal`-like run) | row `model_agreement`: +0.0048 dB |
| noise figure from 50 Ω | 3.15 dB (equations) | 4.25 dB (`.noise`) | both estimates with the source at 27 °C; ngspice has no periodic noise analysis |

The model's calibrated imbalance runs the two searches on the `.ac` trim map as the logic runs
them; on the equations' own map it ends on the same code with an error of 0.039 dB. The record
over 10000 seeded mismatch draws (`make model-records`, `doc/model.md`): σ 0.053 dB, largest
0.152 dB, none over 1 dB, beside the transistors' 16 samples of the CI run (σ 0.055 dB, largest
0.112 dB), from which the record takes its spreads with the trim's balance spread of `make
trim-mismatch`. With the review cases' offsets planted at the comparator's pins (±4.60 mV, +8.05
mV) the model's searches end on 0 and 28, 28 and 0, and 0 and 31: 14 + HALF (−0.093 dB) and 16
(+0.057 dB), where the transistors' test copies ended on 15 or 14 + HALF (−0.047, −0.097 dB) and
16 (+0.052 dB) (`doc/model.md`, `doc/review-cases.md`).

## Logic

`rtl/balun_cal.sv`, co-simulated in every whole-IP bench. Its own bench (`rtl/balun_cal_tb.sv`
around a behavioural balun, `rtl/balun_model.sv`; Icarus 13, the CI run): 166 cases, 24510 checks,
no failure (balance −3 to 34 codes against offsets up to ±20 codes, random cases, ties, a reset in
each search and at the swap, wakes after DONE, no tone). Reset test (`rtl/balun_cal_reset_tb.sv`):
no output unknown after reset with every input unknown before it. Through the kit's OpenROAD flow
(`flow/`, sky130hd, CLK 50 ns, the CI run): no violation after detailed routing; with a 5 % derate,
setup and hold slack 28.03 and 0.84 ns at ss (−40 °C, 1.60 V), 35.04 and 0.23 ns at ff (−40 °C,
1.95 V), each corner timed alone on the routed block with its SPEF. The flow's own `make lvs` fails
as installed on this machine and is left out.

## Curves

![Imbalance against trim code](trim.png)

`doc/trim.png`: imbalance at 2.4 GHz against code at each corner (`trim`, extracted core, HALF
off; the CI run), made by `scripts/plots.py` (`make plots`).

![Calibration at tt](cal.png)

`doc/cal.png`: the trim code, SWAP and HALF during the first calibration from power-up and
during a wake after a one-clock RSTN pulse (`wake`, tt, extracted core, other blocks schematic;
the CI run), made by `scripts/plots.py`.

![Calibrated imbalance over mismatch, model and transistors](model_draws.png)

`doc/model_draws.png`: calibrated imbalance at tt over 10000 seeded mismatch draws of the
**model** beside the 16 mismatch samples of `cal` (extracted core; the CI run), made by
`model/records.py` (`make model-records`, `doc/model.md`).

![The drawn core](layout.png)

`doc/layout.png`: `balun_core` with its trim array as drawn by `layout/draw_core.py`
(`make layout-png`): R1's pfet at the top on VDD, R1's strips on OUTN, M1 in the middle, R2M and
the branches on OUTP with the switch row at the VSS end; 7738 µm², DRC and LVS clean
(`signoff run signoff/balun_core.toml`, the CI run).

![The calibration logic, routed](flow.png)

`doc/flow.png`: `balun_cal` placed and routed by the kit's OpenROAD flow, made by `flow/plot.py`
from a `signoff sim` run of the `flow` bench on the same logic (`make flow-png`; 110 × 110 µm
die).

![gm/ID of the kit's devices](gmid.png)

`doc/gmid.png`: gm/ID curves of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the lengths the
cells use, from `scripts/gmid.py --plot` (kit models, tt, 27 °C).
