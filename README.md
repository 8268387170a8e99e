# imago-split: self-calibrating 2.4 GHz active balun, SKY130

A common-source/drain active balun at transistor level in SKY130 (sky130A, `sky130_fd_pr`) for a
low-IF receiver: it turns the single-ended LNA output into the differential drive of the
quadrature mixer. One nfet_01v8 carries one current through R1 at its drain (OUTN, inverted) and
R2 at its source (OUTP, in phase). R2 carries a 5-bit geometric trim; a matched pair of
peak-to-peak envelope detectors and a StrongARM comparator compare the two outputs, and a
successive-approximation search in SystemVerilog sets the trim at every wake so that the
amplitude imbalance is 1.0 dB or less.

```
                 VDD
                  |
                  R1 (50 ohm, res_high_po)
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

 OUTP, OUTN --> balun_det (peak-to-peak, DP/DN) --> balun_cmp (INP = DN, INN = DP) --> Q
 Q --> balun_cal (SAR, co-simulated) --> T[30:0], HALF, DET_EN, CMP_CLK, DONE
 balun_bias: constant-gm reference with start-up, replica of M1 -> VG; NB, VDB for the detectors
```

Ports of the IP (`cells/balun_top.spice`): VDD VSS RFIN OUTP OUTN CLK RSTN DONE.

## Results

From `.ci/run` on a clean clone of commit b3a8fac (`signoff run signoff/balun.toml`, 2026-12-25),
copied from
`build/signoff/balun/spec/table.md`. Every figure is **schematic** (cells with estimated wire
loads, kit models, ngspice 45, the logic co-simulated); none is from the model or an extracted
layout yet. Rows marked missed or not measured stand in `signoff/pending` with their reasons;
the verdict of that run is SIGNOFF OPEN, which is not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, source output OUTP, after calibration | at least -8 | -5.261 | dB | ff_hot | -5.261 | -4.939 | met on the schematic |
| Gain at 2.4 GHz, drain output OUTN, after calibration | at least -8 | -5.262 | dB | ff_hot | -5.262 | -4.889 | met on the schematic |
| Main function, typical: amplitude imbalance after calibration | at least -1, at most 1 | -0.0235 | dB | tt | -0.0235 | -0.0235 | met on the schematic |
| Amplitude imbalance after calibration, every corner | at least -1, at most 1 | 0.062 | dB | ss_hot | -0.0235 | 0.062 | met on the schematic |
| Amplitude imbalance after calibration, offsets included, fixed-seed mismatch run | at least -1, at most 1 | 1.5384 | dB | tt sample 3 | -1.4954 | 1.5384 | missed on the schematic |
| Amplitude imbalance before trim, at the reset code (reported only) | no limit | 0.0259 | dB | tt | -0.3488 | 0.1874 | measured on the schematic (stretch) |
| Phase difference OUTN against OUTP at 2.4 GHz | at least 170, at most 190 | 176.36 | deg | ff_hot | 176.36 | 176.81 | met on the schematic |
| Stretch: phase error from 180 degrees | at most 5 | 3.639 | deg | ff_hot | 3.188 | 3.639 | met on the schematic (stretch) |
| Calibration done after reset release, 20 MHz clock | at most 2 | 1.7251 | us | ss_cold | 1.725 | 1.7251 | met on the schematic |
| Mean supply current while calibrating | at most 7 | 5.2715 | mA | tt | 5.2715 | 5.2715 | met on the schematic |
| Imbalance range of the 5-bit trim at 2.4 GHz | at least 3 | 2.9585 | dB | ss_hot | 2.9585 | 3.0886 | missed on the schematic |
| Largest imbalance step between adjacent trim codes at 2.4 GHz | at most 0.1 | 0.0998 | dB | ff_hot | 0.0962 | 0.0998 | met on the schematic |
| Gain change at 150 mV peak input against small signal, worse output | at least -1, at most 1 | 0.0344 | dB | tt | 0.0344 | 0.0344 | met on the schematic |
| Stretch: noise figure from 50 ohm, estimated from .noise | at most 12 | 4.892 | dB | ss_hot | 4.03 | 4.892 | met on the schematic (stretch) |
| Core current after a supply ramp, reference started alone | at least 1 | 3.3461 | mA | ss_cold tramp=1e-06 | 3.3461 | 7.4253 | met on the schematic |
| Model's calibrated imbalance minus the transistors' | at least -0.2, at most 0.2 |  | dB |  |  |  | not measured |
| Self-checking logic bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Imbalance after a second calibration, woken by a one-clock RSTN pulse after DONE | at least -1, at most 1 | 0.0621 | dB | ss_hot | -0.0234 | 0.0621 | met on the schematic |
| Second calibration done within 2 us of its reset release | at most 2 | 1.7351 | us | ss_cold | 1.735 | 1.7351 | met on the schematic |
| Gain at 2.4 GHz, OUTP, at the code nearest balance (.ac of the RF path) | at least -8 | -5.239 | dB | ff_hot | -5.239 | -4.914 | met on the schematic |
| Gain at 2.4 GHz, OUTN, at the code nearest balance (.ac of the RF path) | at least -8 | -5.288 | dB | ff_hot | -5.288 | -4.898 | met on the schematic |
| Phase OUTN against OUTP at 2.4 GHz, code nearest balance (.ac of the RF path) | at least 170, at most 190 | 176.45 | deg | ff_hot | 176.45 | 176.99 | met on the schematic |
| Phase at the slow corners, schematic, with room for the layout's capacitance | at least 172, at most 190 | 176.71 | deg | ss_hot | 176.71 | 176.99 | met on the schematic |
| Real admittance of the trim array with every branch off, per cent of all on (R1) | at most 1 | 1.308 | % | ss_hot | 0.501 | 1.308 | missed on the schematic |
| Imbalance change when the detectors power down (small signal, code 16) | at least -0.02, at most 0.02 | -0.0009 | dB | ff_hot | -0.0009 | 0.0007 | met on the schematic |
| Detector pair settled to 1 % of a 1.5 dB step, from DET_EN rising with the pair off | at most 400 | 231.3 | ns | ss_cold | 140.62 | 231.3 | met on the schematic |
| Detector pair settled to 1 % after a 1.5 dB amplitude step, rising and falling (R11) | at most 200 | 96 | ns | ss_hot | 59.6 | 96 | met on the schematic |
| Detector pair's residual 200 ns after the DC step of an 8-code change (R11) | at most 20 | 3.326 | uV | ss_hot | 0.71064 | 3.326 | met on the schematic |
| Detector pair supply current, on | at most 300 | 22.24 | uA | ff_hot | 12.246 | 22.24 | met on the schematic |
| Detector pair supply current, powered down | at most 1 | 0.32192 | uA | ss_hot | 0.23787 | 0.32192 | met on the schematic |
| Q = 1 with OUTN 0.5 dB larger, Q = 0 with OUTP 0.5 dB larger, at every clock, through the detector pair (R7) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| CMP_CLK rising to Q at 50 %, 0.5 dB input (~2 mV at the comparator), worse sign | at most 10 | 1.98 | ns | ss_cold | 0.74 | 1.98 | met on the schematic |
| Comparator supply current, CMP_CLK low, 300 ns after a decision | at most 1 | 0.18812 | uA | ff_hot | 0.00062403 | 0.18812 | met on the schematic |
| Detector pair offset referred to the RF amplitude, equal 88 mV inputs (R4) | at most 1.5 | 6.1382 | mV | tt, sigma of 30 samples | 6.1382 | 6.1382 | missed on the schematic |
| Detector pair offset referred to the RF amplitude, equal 60 mV inputs (R4) | at most 1.5 | 8.2714 | mV | tt, sigma of 30 samples | 8.2714 | 8.2714 | missed on the schematic |
| Comparator offset referred to the RF amplitude through the detector gain (R4) | at most 1.2 | 11.043 | mV | tt, sigma of 30 samples | 11.043 | 11.043 | missed on the schematic |
| Detector pair and comparator together, referred to the RF amplitude at 88 mV (R4) | at most 1.9 | 12.087 | mV | tt, sigma of 30 samples | 12.087 | 12.087 | missed on the schematic |
| The offset search of detcmp ended inside its +-128 mV range | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |

## Sign-off

The project needs the sign-off tool `signoff` (on PATH): it judges what the project has built
and builds nothing itself. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which is a list of
open items, not a pass. `signoff/balun.toml` holds the whole IP (the locked
`signoff/balun.limits.toml`, the benches, and the project's own rows for design budgets and
review cases).

## Commands

On a fresh machine with the kit under PDK_ROOT, ngspice 45, Verilator and `signoff`:

    make cal     # set-up, build of the logic, then the calibrated balun at tt: imbalance, gains,
                 # phase, calibration time (schematic, one run; 11 minutes a corner
                 # with eight runs sharing the cores, signoff sim of 2026-12-25)
    make test    # set-up, then the tests of the measurement code

Others: `make tables` (gm/ID and delay tables into `build/tables`, `doc/gmid.png`),
`make signoff` (every configuration in `signoff/`), `.ci/run` (the whole CI: 49 minutes
on this machine's 8 cores, on a clean clone of commit b3a8fac, 2026-12-25; over the 30 minutes
aimed at: `cal` at four corners and 16 mismatch samples and `wake` at four corners take most
of it, with 7 ps steps).

## Where things are

`cells/` the blocks, one hand-written SPICE subcircuit each (`balun_core`, `balun_trim`,
`balun_bias`, `balun_det`, `balun_cmp`; `balun_logic` holds the kit cells around the logic and
`balun_top` assembles the IP) · `rtl/` the calibration logic and its d_cosim wrapper ·
`benches/` ngspice decks and their scripts · `scripts/` gm/ID, delay and trim-width generators ·
`signoff/` configuration, locked limits, `pending` · `tests/` measurement tests, cases, planted
faults · `doc/` datasheet, review table, design notes, plots.

Documents: `doc/datasheet.md`, `doc/review.md` (design-review findings R1 to R11 and the runs
that cover them), `doc/design-notes.md` (failures met and their fixes),
`doc/design_review.rst` (cases from a second review of the plan).
