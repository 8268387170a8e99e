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
that drift of R_on keeps the ratios; 0.77 % at tt, still 1.06 % at ss_cold and 1.31 % at ss_hot.
Then nfet_01v8_lvt switches (less width for the same R_on) with two fingers on a shared drain:
0.20 to 0.53 % at the corners and crossings (`trim`, schematic array).

**The half-step branch at the array's length.** HALF at L = 4.5 µm came out under the kit's
minimum width for its 8 kΩ; it is drawn at L = 8 µm (w = 0.413), the one branch whose head share
differs, which is harmless for a branch that is on or off for the whole of a calibration.

**Span under 3.0 dB at ss_hot.** 2.959 dB at ss_hot against 3.020 at tt (`trim`, schematic,
first cut). Cause: the switches' R_on rises at 1.62 V and 85 °C, and the res_high_po head (TC 0) is
a different share of each branch; the 12 % share keeps the ratios only to first order. Fix: every
resistor from strips of one width (0.35 µm), R1 and R2M from one unit strip, nfet_01v8_lvt
switches, and a pfet in R1's leg with the switches' share (below); met on the schematic at the
four corners and the `at` crossings (span ≥ 3.007 dB).

**R1 did not follow the switches.** With the branches' 12 % switch share and none in R1, R1/R2
moved with R_on over supply and temperature, and the balance code with it. Fix: a pfet
(XMPT, gate at VSS) in R1's leg takes the same share of R1. The drift runs below show what is
left: its part of the balance is +0.27 dB at ss cold and hot alike, the switches' +0.01 dB cold
and −0.48 dB hot, so a pfet does not track lvt nfets over temperature; the balance stays within
codes 13 to 18 at the corners and 12 to 18 at the crossings (`trim`, extracted core, `make crossings`).

**The trim's drift, term by term (R13).** One `.ac` copy a cause, the rest frozen at tt
(`benches/trim_drift.sp`, `make trim-drift`, `doc/trim_drift.md`; schematic cells as committed,
so the spans sit above the extracted core's): span 3.100 (ss hot) to 3.194 dB (ff cold, 1.98 V)
over tt, three corners and seven crossings, spread 0.094 dB (3.0 % of the tt span). Shares of that
drift: detector, mixer loads and wires through ω·R2·C2 40 %; switch capacitance in C2 20 %; off
branches' conduction 12 % (Re Y 0.20 to 0.54 %); R1's pfet 8 % (its R_on follows the core current
that the code moves); R_on through ω·R2·C2 7 %; M1's and the strips' capacitance 6 %; R_on at DC
4 %; head against body −3 %. The 12 % share holds the DC ratio; the frequency terms make most of
the spread, and the crossbar's load made the largest of them larger (an earlier run of the same
deck, before the crossbar, put the loads at 30 % of a 2.4 % spread). On top of the spread the step
tilt over the codes adds 0.2 to 1.9 %, so re-centring alone cannot close the window.

**The trim's window on the extracted core (open after three attempts).** The drawn core adds
wiring capacitance at OUTP and at each switch node; the first extraction lost 0.15 dB of span
against the schematic. Attempt 1: C0..C2 refitted on the extracted tt run: span 3.054 tt, 2.980
ss_hot (miss), step 0.1005 at ff_hot (miss); the mean step moves 4.0 % over the corners against a
window of ~2.7 %. Attempt 2: the layout cut (switches 0.27 µm apart, sources' met1 back to their
feet, OUTP rail at the least metal that keeps 0.1 Ω) and a refit: spread 3.9 %; span 2.984
ss_hot, step 0.1007 ff cold. Attempt 3: a rising tilt over the codes and a re-centring: span
2.989 ss_hot, step 0.1004 ff cold, both missed by the same small margin. Sensitivities on the
extracted core show why the cut did little: +0.5 fF on every switch node widens the spread by
1.0 %, +10 fF on OUTP by only 0.2 %, and each switch node's 0.52 fF to VSS is mostly its
resistor's head and head metal (the kit's contact), not wiring. The crossbar of the detector
then loaded the outputs more and widened the spread to 4.7 %. Kept: centred so that the span
holds everywhere (3.005 dB at ss_hot), the step missing at ff_hot (0.1017 dB, 0.1025 at −40 °C),
`signoff/pending`. Next: fewer femtofarads on the switch nodes by circuit, the switch at the
OUTP end or a smaller switch at a larger share, neither built nor run.

**The off-branch row reads the schematic array.** `trim_off_branch` measures Re(Y) of a separate
`balun_trim` in the deck, which signoff leaves schematic. With the extracted 0.59 fF to VSS added
on every switch node by hand it reads 0.86 % at tt, 1.27 % at ss_hot and 1.07 % at ss_cold (a
scratch copy of the deck), over the 1 % budget at both ss corners: listed in `signoff/pending`.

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

**The VDB replica kept the followers' old width.** When the NMOS followers went from W = 16
to 10 with the crossbar, the replica's nfet stayed at eight times 16 µm, and with no tone the
NMOS followers' sources sat 30 mV below the PMOS followers' at tt (an `.op` of `balun_bias` and
`balun_det`, scratch deck). Fix: the replica's nfet at eight times 10 µm; 16 mV at tt, 7.5 mV of
it the followers' larger V_DS (the same `.op` on one nfet at both V_DS). On the extracted core
`trim` at ss_hot then read span 3.0042 dB (3.0050 before, with VDB 20 mV lower) and `swap_ac` at
tt a load of 68.5 fF (68.2 before).

**Detector and comparator offsets four to nine times their budgets.** The mismatch run
of `detcmp` (30 fixed seeds, tt, first cut) gave σ 6.1 mV for the detector pair at 88 mV (budget
1.5), 8.3 mV at 60 mV, σ 11 mV for the comparator referred to amplitude (budget 1.2; 4.4 mV at
its pins) and 12.1 mV for the two together (budget 1.9), about 1.2 dB of imbalance σ; 9 of the
16 `cal` samples ended outside 1.0 dB. Causes: the pfet_01v8_lvt followers have about three times
the nfet's mismatch coefficient at the same W·L, which the A nodes' 40 fF capped at 6.4 µm²; the
comparator's minimum-size latch devices are only partly divided by the input pair's gain. Fix:
swap-and-average (review finding R12): a crossbar in `balun_det` and a second search with the
inputs exchanged. Residual σ after the average, 30 seeds at tt (`detcmp`, schematic): pair 0.027
mV, comparator 0.113 mV, together 0.105 mV against 0.6; the raw figures grew with the crossbar
(together 19.3 mV, the detector gain falling from 0.42 to 0.36).

**A PMOS crossbar at VDB could not meet its phase budget.** VDB sits at 0.73 to 1.26 V over the
corners; at 1.62 V a pfet_01v8_lvt switch measured 7.6 kΩ·µm at ss_cold and 15 at ss_hot, and an
lvt nfet was off at ss_cold, so ω·R_on·C ≤ 0.2 needed about 70 fF of channel. Fix: one coupling
per output (500 fF) onto a node at VSS, an NMOS crossbar there (4 µm, ~0.8 kΩ·µm), both
followers coupled behind it; θ 0.147 at ss_cold (`swap_ac`).

**The first crossbar read 3.4 code steps wrong at the bit-3 decision** (`det`, tt, DC-step
residual 191 µV). The PMOS gate sat on the crossbar node and the NMOS gate behind a second
coupling, so a code's DC step reached them as different waveforms and no longer cancelled in
DN − DP; a fast swap also shared charge between the exchanged nodes at one RF phase (±15 mV).
Fix: equal couplings to both gates (0.96 and 0.95, 10 ns), 5 ns at the crossbar node and slower
switch gate lines; worst decision error 0.049 of a step (`det`, ss_hot).

**The two SWAP states' paths differed by 0.14 %** (`swap_ac`, tt). A 5 kΩ bias resistor on the
gate side divided with R_on, which the swap does not average out, and weak inverters left the
switch gates floating at RF. Fix: the node's bias resistor on the coupling side and 50 fF on each
gate line; 0.005 % nominal, at most 0.079 % over 30 seeds.

**Ripple at the decision instants.** Shortening the filter to ~15 ns left 36 µV p-p of 2.4 GHz on
DN − DP at ff_hot, 0.07 of a step at every decision. Fix: hold capacitors 0.2 to 0.4 pF: 19 µV,
0.037 of a step.

**The crossbar loads the outputs resistively.** Each output now sees about 4 kΩ in parallel
(108 kΩ before), mostly the switch's R_on in series with the coupling, which the phase budget
permits; the trim's span fell by 1.5 % at tt (3.132 to 3.085 dB) and the step's corner spread
widened, which the trim's refit then met only in part (above).

## Layout

**OUTP's capacitance is mostly resistor heads.** Of OUTP's 38 fF to VSS in the extraction, about
24 fF are the 106 strip heads (about 0.23 fF each, set by the kit's 2.0 µm contact slot); the met1
rail adds 12 fF and is already the least metal that keeps R2's common path under 0.1 Ω. Adding
met2 and met3 to the rail raised its capacitance by 4 fF; met1 alone at less width gave 0.16 Ω.

**Switch nodes: capacitance to VSS counts, to neighbours hardly.** The capacitance of a switch
node to VSS sets the off branch's leak and shrinks every step over the corners; coupling to a
neighbouring off node does not count, both sitting at OUTP's AC level. Cutting the sources' met1
back to their feet and narrowing the switch gap to 0.27 µm cut each node's capacitance to VSS by
13 % (0.596 to 0.520 fF).

**DRC after tightening the switch row.** At 0.27 µm the neighbouring switch feet came 0.23 µm
apart (met3 needs 0.3) and some sat within 0.4 µm of XMM's wide met3. Fix: such feet are merged.
After a retype, XMM's wider fingers brought its gate line within 0.14 µm of the tap column's met2;
the tap stack now stops 0.2 µm below the line.

**Typed-out parts go stale together.** XMM and the bias replica follow the branches' middle
finger, so every refit changes them; XMM was once left at 143 fingers against the script's 140.
`scripts/trim_widths.py --write` now replaces the text between each cell's marks, and builds the
text before it opens the file: a failed generation had emptied a scratch cell.

**A detector cell in flux moves the trim.** Changes to `balun_det` moved the steps by 1.4 % and
the spread by a point, so every attempt above was compared with the detector cell held fixed, and
the last refit was made with the detector as committed.

**The wiring resistance that extraction leaves out.** The script prints R1's leg (0.087 Ω) and
R2's common path (0.083 Ω). Added in series to a copy of the extracted core: span 3.0554 to
3.0500 dB at tt and 2.9893 to 2.9847 dB at ss_hot, step 0.0995 to 0.0993 dB (attempt 3's cells,
`trim`, extracted), about −0.17 %, as 0.083 Ω on 50 Ω predicts.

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

**The RF window ran past the end of the transient.** With two searches DONE moved from 1.73 to
1.88 µs after reset release, and the window that starts 95 ns after DONE and holds 24 RF cycles
ended after the 2.4 µs transient. Fix: `cal` runs to 2.6 µs and `wake` to 4.6 µs.

**Search B ran to code 31 with the crossbar not yet wired.** `cal` at tt with the logic's second
search (Q inverted) but SWAP still unused in `balun_det` ended on code_a 15, code_b 31: with the
inputs not exchanged the inverted sense drives the search to the rail, as it must. The crossbar
then gave code_a 15, code_b 16.

**Steps of 23 ps in place of 7 ps.** `cal` at tt on frozen cells: 7 ps took 15.5 min (imbalance
0.7867 dB, before trim 0.0496, gain_n −4.365 dB, phase 175.16°), 14 ps 7 min (0.7846, 0.0481,
−4.368, 175.11), 23 ps 4.5 min (0.7776, 0.0427, −4.377, 175.00): within 0.01 dB and 0.2° in a
third of the time (those runs had SWAP unwired, hence the imbalance). 23 ps divides none of the
bench's delays and edges. Only tt was compared.

**A planted fault aimed at a row that already misses.** The fault `trim_branch_copied` targeted
`trim_span` while it missed at ss_hot without the fault, so sign-off could not count its catch.
With the span held at every corner it counts again. The second slip, `trim_node_copied` (a
resistor on its neighbour's switch node), cannot be drawn: the layout script reads each branch's
nodes and refuses it, which is now the fault's check (before the drawn core it failed
`trim_step`, 0.173 dB at tt).

**Review cases that planted the wrong thing.** The half-step cases of `scripts/review_cases.py`
put a kit resistor of w = 5 µm on an output: ~9 kΩ is 134 µm of poly, and the balance moved by
codes (15.42 to 25.01, not 15.92), so the fit ran away; the poly's own capacitance is the likely
cause, not checked on its own. Fix: w = 0.35 µm above 3 kΩ, its length from
`scripts/trim_widths.py`; the balance then landed within 0.01 code. `rstn_at_vdd` failed in
`cal_post`, whose window before reset stayed at 470 ns while RSTN rose at 100 ns; the copy now
moves that window too. With four cases at once, each `signoff sim` also running its own jobs in
parallel, the kernel killed five ngspice runs of about 2 GB for memory and two cases failed. The
record now runs two cases at a time, one ngspice a case.

**CI took 43 minutes, most of it the extracted core's fingers.** The sign-off run on a clean clone
of 8010c42 spent 19,724 CPU-seconds in its benches, 14,906 of them in `cal` (20 runs) and `wake`
(4 runs) (`scripts/ci_times.py`). Longer steps did not help: `cal` at tt took 500 s with 23 ps,
589 s with 35 ps and 609 s with 47 ps (the error control, not the step limit, sets the step, and
longer trials are likely rejected more often; not counted). Magic writes each finger as a transistor of its own, 331
in the core against 35 devices drawn; the same 0.8 µs of `cal` took 145 s on that netlist and 49 s
with the core schematic. Fix: `scripts/merge_fingers.py` turns each device's fingers, which share
all four nets in a capacitance-only extraction, into one instance of the finger with m = n and
mult = n (the kit's mismatch term divides by the square root of l·w·mult), every capacitor kept.
`trim` at tt and ss_hot then printed every figure to its last digit as on Magic's netlist, and
`cal` at tt gave the same figures (imbalance 0.002 dB, gains −5.036 and −5.034 dB, 175.35°, code
15 + HALF) in 181 s against 500 s. A first form, one instance with w = n·w_finger and nf = n, left
the span 0.003 dB low at tt and 0.007 dB at ss_hot, under 3.0 dB there (cause not found); it was
dropped. The drawn core's own configuration keeps Magic's netlist as signoff extracts it. The
16 mismatch samples of `cal` now draw once per merged device where Magic's netlist drew once per
finger (the same spread, since the kit's mismatch term divides by the square root of l·w·mult;
other draws): their imbalance went from −0.052 to +0.088 dB (CI, 8010c42) to −0.064 to +0.112 dB
(CI, e81ca6c), the model's 10000 draws giving σ 0.053 dB against the samples' 0.055 dB.

**23 ps against 7 ps on the present cells.** `cal` at tt on Magic's netlist (tree 8010c42, run
outside CI): 7 ps took 1368 s and gave imbalance 0.0093 dB, before trim 0.0606 dB, gains −5.030
and −5.020 dB, phase 175.50°; 23 ps took 500 s and gave 0.0020, 0.053, −5.036, −5.034, 175.35°,
the same codes (15 + HALF): within 0.014 dB and 0.15°. Only tt was compared.

**The model bench timed out in CI.** `.ci/run` on a clean clone of 057d244 (a change of documents
alone) ended SIGNOFF FAIL: the `model` bench, which runs one whole calibration as `cal` does, had
not finished after its 10 minutes, so its four rows gave no value. Every run of that sign-off was
about 1.8 times slower than on da63d89 (18,940 CPU-seconds against 10,491, `scripts/ci_times.py`),
and `cal` at tt alone took 444 s (`signoff sim`, nothing else running) against 183 s with eight
runs at once on da63d89; the cause on the machine was not found. Fix: the model bench has `cal`'s
budget, 30 minutes.

**The layout fault stopped in its build.** With `make layout` also extracting the core for the
merged netlist, the planted `layout_mm_gate_via` never reached sign-off's LVS: `signoff extract`
matched the faulty layout first and refused it, and a failed build is no catch (CI on a clean
clone of b4fdd3a). Fix: `make -f layout/layout.mk gds` draws alone, and the fault builds with it.

**The trim deck measured the off array on a schematic.** `trim_off_branch` reads a schematic
`balun_trim` beside the core, since the extracted core is flat and its array cannot be taken
alone. An estimate in place: a second core in the deck with M1 off and OUTP held at 0.25 V, whose
real admittance at OUTP rises from 10 MHz to 2.4 GHz by the off array's share and by R2M's and
M1's. On the schematic core (`signoff sim --schematic`, tt, ss_cold, ss_hot, ff_hot) it read
0.522, 0.688, 0.838 and 0.362 % against the array alone's 0.335, 0.440, 0.532 and 0.236 %: 0.13
to 0.31 points high. On the extracted core: 0.947, 1.177, 1.410 and 0.714 %, so about 0.59 to
1.10 % for the drawn array alone, over 1 % at ss_hot, as the extracted switch-node capacitance
added by hand had given (1.27 %). The figure is now printed in CI (stretch row
`trim_off_branch_in_place`); `trim_off_branch_drawn` stays open. Likely cause: the switch nodes'
wiring to the resistor heads, 0.59 fF each, on ~1.3 fF of junction; Re(Y) of an off branch goes as
the square of that capacitance. Not yet attempted.

**The model's phase sat 1.3° off the transistors'.** The first nodal form (gm, gmb, gds, Cgs,
Cgd and the outputs' loads from the admittance at each output) matched the `.ac` gains within
0.03 dB but read 174.2 to 174.4° against 175.5° (`model` bench, `signoff sim` at tt and ss_hot, on
the first merged netlist). Cause: M1's transcapacitance (the drain's share of the channel charge
follows the source and bulk voltages, 34 to 41 fF), which two capacitors for Cgs and Cgd cannot
carry, −1.6° at tt; and the extracted couplings G–OUTN, G–OUTP and OUTP–OUTN, which the loads
counted only to ground, 0.3°. Leaving each term out of a scratch solve of the replica's full
admittance matrix showed its share. Fix: both in the nodal equations, the transcapacitance from a
fourth, source-driven replica and the couplings from the in-place admittances minus the
replica's; CI on da63d89: −0.0003 and +0.0006 dB, −0.001° (rows `model_gain_p_match`,
`model_gain_n_match`, `model_phase_match`).

**The logic bench's unknown checks misread.** Icarus 13 returned `$isunknown` true on known
concatenations wider than 32 bits, so a first version of the reset test reported known outputs as unknown.
Fix: a reduction XOR compared with 1'bx, in the bench, the reset test and the behavioural balun.

## ngspice practice in the benches

- Windows of a transient are cut by index vectors computed first and read through `$&`
  (see `benches/cal.sp`), and copied into a new plot (as `{$tranplot}.name`) with their own
  scale before `wrdata`, so that each file holds only its window on its own time axis.
- `signoff sim … cal` also runs the 16 mismatch samples; `--samples 0` while designing.
- Decks run by hand outside signoff need its `.spiceinit` (`ngbehavior=hsa`): without it the model
  bench's core deck settled at 6.8 mA in place of 5.0 mA at tt (V(G) 1.306 V against 1.159 V),
  and an nfet of w = 110 nf = 22 took the kit's wide bin (44 % more current at one bias).
