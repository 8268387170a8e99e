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

RESULTS_TABLE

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
                 # phase, calibration time (schematic, one run, about CAL_MIN minutes)
    make test    # set-up, then the tests of the measurement code

Others: `make tables` (gm/ID and delay tables into `build/tables`, `docs/gmid.png`),
`make signoff` (every configuration in `signoff/`), `.ci/run` (the whole CI: CI_MIN minutes
on this machine's 8 cores, run RUN_NAME).

## Where things are

`cells/` the blocks, one hand-written SPICE subcircuit each (`balun_core`, `balun_trim`,
`balun_bias`, `balun_det`, `balun_cmp`; `balun_logic` holds the kit cells around the logic and
`balun_top` assembles the IP) · `rtl/` the calibration logic and its d_cosim wrapper ·
`benches/` ngspice decks and their scripts · `scripts/` gm/ID, delay and trim-width generators ·
`signoff/` configuration, locked limits, `pending` · `tests/` measurement tests, cases, planted
faults · `docs/` datasheet, review table, design notes, plots.

Documents: `docs/datasheet.md`, `docs/review.md` (design-review findings R1 to R11 and the runs
that cover them), `docs/design-notes.md` (failures met and their fixes),
`doc/design_review.rst` (cases from a second review of the plan).
