# imago-split: self-calibrating 2.4 GHz active balun, SKY130

A common-source/drain active balun at transistor level in SKY130 (sky130A, `sky130_fd_pr`) for a
low-IF receiver: it turns the single-ended LNA output into the differential drive of the
quadrature mixer. One nfet_01v8 carries one current through R1 at its drain (OUTN, inverted) and
R2 at its source (OUTP, in phase). R2 carries a 5-bit geometric trim; a matched pair of
peak-to-peak envelope detectors and a StrongARM comparator compare the two outputs, and at every
wake a SystemVerilog logic runs two successive-approximation searches, the second with the
detector inputs exchanged (SWAP) and the comparator's sense inverted, and sets the trim to their
rounded mean, so that the chain's offsets cancel and the amplitude imbalance is 1.0 dB or less.

```
                 VDD
                  |
                  R1 (50 ohm: pfet + res_high_po strips)
                  |
                  +---------------------------------> OUTN (inverted)   -> mixer, detector N
 RFIN --C_IN--+-- G
              |   M1 nfet_01v8 W=110 L=0.15, 5 mA
  balun_bias -R_G |
  (VG replica)    +---------------------------------> OUTP (in phase)   -> mixer, detector P
                  |
                  R2 = R2M + 31 geometric branches + HALF (balun_trim, T[30:0])
                  |
                 VSS

 OUTP, OUTN --> balun_det (SWAP crossbar, peak-to-peak, DP/DN) --> balun_cmp (INP = DN, INN = DP) --> Q
 Q --> balun_cal (two SAR searches, co-simulated) --> T[30:0], HALF, SWAP, DET_EN, CMP_CLK, DONE
 balun_bias: constant-gm reference with start-up, replica of M1 -> VG; NB, VDB for the detectors
```

Ports of the IP (`cells/balun_top.spice`): VDD VSS RFIN OUTP OUTN CLK RSTN DONE.

## Results

From `.ci/run` on a clean clone of commit da63d89 (`signoff run signoff/balun.toml`, 2026-12-26,
nothing else running), copied from `build/signoff/balun/spec/table.md`, with a column added here
that says what the core was in the row's bench: **extracted** (the drawn `balun_core` through
Magic's capacitance extraction, each device's fingers merged, in `trim`, `cal`, `wake`, `lin`,
`noise`, `startup`, `bias` and `model`), absent (the detector and comparator benches), or none (the
logic's RTL bench and its routed flow). Every other block is **schematic** (hand-written cells with
estimated wire loads), kit models, ngspice 45, the logic co-simulated. The `model` rows compare the
**model** (`model/balun_model.py`) with the transistors of the same bench. signoff writes "on the
schematic" in its status column for every simulated row of this configuration. Rows marked missed
stand in `signoff/pending` with their reasons; stretch rows gate nothing. The verdict of that run
is SIGNOFF OPEN for both configurations, which is not a sign-off. Every figure of the RF path is
for the mixer load and the ideal supplies that the datasheet names (`doc/datasheet.md`, *Load and
supply*); the noise figure takes the source's noise at the corner's temperature, not at 290 K (the
datasheet's noise paragraph).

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

`signoff run signoff/balun_core.toml` in the same run (the drawn core, on Magic's netlist): Magic
and KLayout DRC clean, netgen LVS matched, area 7738 µm²; `trim_span_drawn` 3.0042 dB at ss_hot
(met, at least 3), `trim_gain_p_drawn` and `trim_gain_n_drawn` −5.289 and −5.257 dB at ff_hot (met),
`trim_phase_drawn` 175.01° at ss_hot (met), `trim_step_drawn` 0.1017 dB at ff_hot (missed,
pending); the planted layout fault caught by LVS. The four planted faults of `signoff/balun.toml`
(`trim_branch_copied`, `trim_node_copied`, `r1_pfet_copied`, `logic_q_uninverted`) were caught.

## Sign-off

The project needs the sign-off tool `signoff` (on PATH): it judges what the project has built
and builds nothing itself. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which is a list of
open items, not a pass. `signoff/balun.toml` holds the whole IP (the locked
`signoff/balun.limits.toml`, the benches, the model, the logic's bench and flow, and the project's
own rows for design budgets and review cases); every bench that holds the core simulates the drawn
core extracted, as Magic's netlist with each device's fingers merged into one instance
(`scripts/merge_fingers.py`, m = n: the same circuit, 2.8 times faster in `cal`).
`signoff/balun_core.toml` judges the drawn core itself on Magic's netlist as signoff extracts it
(Magic and KLayout DRC, netgen LVS, extraction, the locked `trim_span_drawn` and the trim's gains,
phase and step) and its planted layout fault.

## Commands

On a fresh machine with the kit under PDK_ROOT, ngspice 45, Verilator, Icarus, Magic, netgen,
KLayout, OpenROAD-flow-scripts in FLOW_HOME and `signoff`:

    make cal     # set-up, build of the logic and the drawn core, then the calibrated balun at
                 # tt: imbalance, gains, phase, calibration time (one run, about 3 minutes)
    make test    # set-up, then the tests of the measurement, model, logic and record code

Others: `make layout` (the drawn core, `build/layout/balun_core.gds`, the wiring resistance of
R1's leg and R2's common path, and the merged netlist `build/extracted/balun_core.merged.spice`),
`make layout-png` (`doc/layout.png`), `make logic` (the logic's bench and reset test, Icarus),
`make flow` and `make flow-png` (the logic through the kit's OpenROAD flow, `doc/flow.png`; the
flow's own `make lvs` fails as installed on this machine and is left out), `make tables` (gm/ID
and delay tables into `build/tables`, `doc/gmid.png`), `make signoff` (every configuration in
`signoff/`), `make plots` (`doc/trim.png`, `doc/cal.png` from the last sign-off run), and the
records outside CI, each written to `doc/` by its generator, failures too: `make model-records`,
`make crossings`, `make trim-mismatch`, `make trim-drift`, `make review-cases`.

## CI time

`.ci/run` is the whole CI. On a clean clone of da63d89, with nothing else running on this
machine's 8 cores, it took **24 minutes** (2026-12-26); on 8010c42 it took 43 minutes (2602 s),
and on e523193, with nothing else running, 39 minutes (2392 s). Bench by bench, from the run
folders (`scripts/ci_times.py`; run by run in `doc/ci-times.md`):

| bench | runs | before, 8010c42: CPU s | longest run s | after, da63d89: CPU s | longest run s |
|---|---|---|---|---|---|
| cal | 20 | 11161 | 630 | 3898 | 210 |
| detcmp | 30 | 3404 | 121 | 3429 | 123 |
| wake | 4 | 3745 | 979 | 1397 | 355 |
| det | 4 | 811 | 206 | 856 | 221 |
| cmp | 4 | 401 | 102 | 419 | 111 |
| model | 1 | — | — | 254 | 254 |
| flow | 1 | — | — | 163 | 163 |
| trim | 9 | 96 | 17 | 37 | 7 |
| lin | 1 | 49 | 49 | 13 | 13 |
| swap_ac | 34 | 14 | 1 | 12 | 0 |
| startup | 8 | 16 | 3 | 6 | 1 |
| bias | 4 | 23 | 7 | 4 | 1 |
| noise | 4 | 4 | 1 | 3 | 1 |
| logic | 1 | — | — | 1 | 1 |
| all, wall from the first run to the last: 2526 s before, 1364 s after | 122, 125 | 19724 | | 10491 | |

The whole-IP benches took most of it on Magic's netlist of the core, which writes each finger as a
transistor (331 against 35 drawn devices); they now simulate the same netlist with each device's
fingers merged into one instance with m = n (`scripts/merge_fingers.py`, run by `make layout`),
which gave every `trim` figure to its last digit at tt and ss_hot and the same `cal` figures at tt,
in 181 s against 500 s (`signoff sim` runs on the tree at 8010c42, outside CI). Longer steps did not help (`cal` at tt: 500 s at 23 ps, 589 s at 35 ps, 609
s at 47 ps), and 23 ps stays within 0.014 dB and 0.15° of 7 ps at tt (`doc/design-notes.md`). No
sample, corner or row was removed; the model, logic and flow benches were added.

## Where things are

`cells/` the blocks, one hand-written SPICE subcircuit each (`balun_core`, `balun_trim`,
`balun_bias`, `balun_det`, `balun_cmp`; `balun_logic` holds the kit cells around the logic and
`balun_top` assembles the IP) · `layout/` the gdstk script that draws the core and trim ·
`rtl/` the calibration logic, its d_cosim wrapper, its self-checking bench with a behavioural
balun and its reset test · `flow/` the logic through the kit's OpenROAD flow · `model/` the model
of errors and noise, its bench and its records · `benches/` ngspice decks and their scripts ·
`scripts/` gm/ID, delay and trim-width generators, the finger merge, the record scripts and
`ci_times.py` · `crossings/` the configuration of the crossings · `signoff/` configurations,
locked limits, `pending` · `tests/` measurement, model and record tests, cases, planted faults ·
`doc/` documents.

Documents: `doc/datasheet.md`, `doc/design_review.rst` (every review finding and case, its fix
and the run that covers it), `doc/design-notes.md` (failures met and their fixes), and the
generated records `doc/model.md`, `doc/crossings.md`, `doc/trim_mismatch.md`, `doc/trim_drift.md`
and `doc/review-cases.md`.
