# Design notes: failures met on the way

Each entry: what failed, in which run, its cause, and the fix. Figures are schematic (ngspice
on the cells of `cells/`, kit models), from `signoff sim signoff/balun.toml BENCH --corner C`
at the time of the failure; the design has moved since, and the current figures are in the
README's table.

## RF core and trim

**Trim steps shrank at 2.4 GHz.** The first array, with branch values set at DC for 0.0984 dB a
code, gave steps 3 to 5 % smaller at 2.4 GHz than at 10 MHz (`trim`, tt). Cause: ω·R2·C2 at the
source (M1's Cgs and Csb, the array's own capacitance) and the off branches' residual admittance
both take a share of every step that grows with frequency. Fix: the branch conductances are
pre-distorted by a fit to the core's 2.4 GHz `.ac` (`scripts/trim_widths.py`), so the steps are
equal at 2.4 GHz at tt; the 10 MHz span is larger by design (3.14 against 3.02 dB at tt).

**Off branches leaked 1.04 % of their on conductance.** With switches at a 10 % share of each
branch, Re(Y) of the array with every branch off was 1.04 % of all-on at tt (`trim`,
`array_off_re_pct`), over the 1 % budget of review finding R1. Cause: the wider switch's drain
capacitance behind the branch resistor. Fix: switch at the VSS end sized for a 12 % share
(narrower, less capacitance), the 12 % share kept in every branch and in R2M's always-on switch so
that drift of R_on keeps the ratios; 0.77 % at tt. Still open at the slow corners (1.06 % at
ss_cold, 1.31 % at ss_hot): listed in `signoff/pending`.

**The half-step branch at the array's length.** HALF at L = 4.5 µm came out under the kit's
minimum width for its 8 kΩ; it is drawn at L = 8 µm (w = 0.413), the one branch whose head share
differs, which is harmless for a branch that is on or off for the whole of a calibration.

**Span under 3.0 dB at ss_hot.** 2.959 dB at ss_hot against 3.020 at tt (`trim`). Cause: the
switches' R_on rises at 1.62 V and 85 °C, and the res_high_po head (TC 0) is a different share of
each branch; the 12 % share keeps the ratios only to first order. Open, listed with its figure.

## Detectors

**A clamp detector failed the DC-step and droop rows.** A DC-restoring clamp before each follower
held the previous code's DC step for microseconds (its restoring path is the diode's leakage)
and drooped between peaks. Fix: two halves per output (an NMOS follower for the positive peaks,
a PMOS follower for the negative ones) behind 250 fF couplings and 100 kΩ bias resistors (29 ns);
the pair settles a 16 mV DC step to 2 µV in 200 ns (`det`, tt).

**Detector gain 0.14 to 0.27.** The first followers ran in moderate inversion with a coupling
ratio near 0.5. Fix: coupling 250 fF into ~40 fF (88 % reaches the gate) and W/L raised to 40 at
2.5 µA (weak inversion), so each follower is a soft peak detector; k = 0.42 at 88 mV (`det`, tt).

**2.9 µA drawn with the pair off.** The PMOS followers' drains to VSS conducted from the hold
nodes when the mirrors were off. Fix: an nfet switch (gate EN) in each PMOS follower's drain;
0.25 µA off (`det`, tt).

**DP and DN at 0.75 V.** With standard PMOS followers the outputs sat near 0.75 V, where the
supply at 1.62 V leaves the comparator's input pair no headroom. Fix: pfet_01v8_lvt followers
(bulk at source) and a pfet_01v8_lvt input pair in the comparator; the outputs now sit near 0.35 V.

**A divider for VDB did not track the followers.** A resistor divider set VDB at a fixed share of
VDD, so the two halves' idle levels (VDB − VGSn and VSGp) drifted apart over corners and a DC
current flowed between them through the filter resistors. Fix: VDB from a replica of both
followers (a 5 µA PMOS source into an nfet diode and a pfet_01v8_lvt diode in series).

**Detector turn-on read as settled at once; then 489 ns at ss_cold.** The first turn-on measure
took DN − DP, which stays near zero while both outputs rise together from off, and gave −500 ns
at ss_cold (`det`). Measured on each output against its own settled level instead, the turn-on
was 196 ns at tt and 489 ns at ss_cold, over the 400 ns row. Cause: VDB, from a 5 µA replica
into 0.8 pF of decoupling, was still slewing 0.9 µs after VDD at ss_cold. Fix: the replica at
20 µA (the same current density, eight times a follower) and 0.2 pF of decoupling, which the
detectors' 100 kΩ bias resistors make enough; 141 to 231 ns over the four corners.

**Detector and comparator offsets four to nine times their budgets (open).** The mismatch run
of `detcmp` (30 fixed seeds, tt) gives σ 6.1 mV for the detector pair at 88 mV (budget 1.5),
8.3 mV at 60 mV, σ 11 mV for the comparator referred to amplitude (budget 1.2; 4.4 mV at its
pins) and 12.1 mV for the two together (budget 1.9), about 1.2 dB of imbalance σ. Causes: the
pfet_01v8_lvt followers have about three times the nfet's mismatch coefficient at the same
W·L, which the A nodes' 40 fF capped at 6.4 µm²; the comparator's minimum-size latch devices are
only partly divided by the input pair's gain. Not fixed in this first cut: listed in
`signoff/pending` with `imbalance_mismatch`, which it decides.

## Logic and co-simulation

**d_cosim ports.** vlnggen lists the Verilated model's ports grouped by storage width, not in
the order written, and the shim that ngspice compiles in builds its bit masks on an int, so a
vector wider than 32 bits returned wrong values from bit 31 up (a 36-bit vector was tried and
failed that way). Fix: the wrapper `rtl/balun_cal_cosim.v` has one input vector and two output
vectors of different width classes (control lines, then the 31 trim lines), and `rtl/rtl.mk`
checks the port order that vlnggen writes and fails the build if it differs.

**Co-simulation runs stopped at clock edges.** With a 10 ps maximum step, `cal` stopped with
"timestep too small" at a clock edge: at 0.976 µs at tt and ss_hot, at the first clock edge
after VDD at ss_cold, and, with smooth clock edges, at 1.925 µs at tt, ss_cold and ss_hot, just
as the logic's outputs changed; trapezoidal and Gear integration alike, and more iterations,
a shunt conductance, a looser abstol, other bridge thresholds and delays did not help. The
failures moved with the clock and with the d_cosim delay. A step that divides none of the
bench's delays and edges ran through: 8 ps at tt, ss_cold and ss_hot, 7 ps at ss_cold and
ss_hot (the cause inside ngspice was not found). Fix: 7 ps steps with Gear integration, and a
clock with smooth edges (tanh of a sine) in place of a PULSE.

**The first `cal` runs gave no figures.** (1) The control block copied its windows with
`$tranplot.pt`, which ngspice reads as a variable named `tranplot.pt`: 22 minutes of simulation
ended in "no such vector". Fix: `{$tranplot}.pt`. (2) `cal_post.py` then never ended: searching
for the next RSTN rise from the last one found, `crossing()` returned that same crossing again,
since it filtered on the sample after the crossing and not on the crossing time. Fix: it
compares the interpolated crossing times with `after`, and a test finds three edges in turn.

**A planted fault aimed at a row that already misses.** The fault `trim_branch_copied` targets
`trim_span`, which misses at ss_hot without it, so sign-off cannot count its catch. It stays in,
listed in `signoff/pending`, and a second slip, `trim_node_copied` (a resistor on its
neighbour's switch node), targets `trim_step`, which passes clean: 0.173 dB with the fault at tt.

## ngspice practice in the benches

- Windows of a transient are cut by index vectors computed first and read through `$&`
  (see `benches/cal.sp`), and copied into a new plot (as `{$tranplot}.name`) with their own
  scale before `wrdata`, so that each file holds only its window on its own time axis.
- `signoff sim … cal` also runs the 16 mismatch samples; `--samples 0` while designing.
