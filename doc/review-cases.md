# Review cases of the calibration (generated)

Written by `scripts/review_cases.py` (`make review-cases`) on the tree at 3eb33db; do not edit. Each case ran
in a test copy of the project under build/review/, with its stimulus planted in the
copy only; `signoff sim` of `trim` and `cal` at tt in that copy: the drawn core extracted, the other blocks schematic.
One code's step of DN - DP at the comparator: 0.383 mV (`det` at tt:
det_gain 0.378 times 88 mV times one step).

| case | planted | balance x (trim) | searches A, B: planned | measured | final code | imbalance planned (dB) | measured (dB) |
|---|---|---|---|---|---|---|---|
| offset_p12: comparator offset of about +12 codes | +4.60 mV at the comparator's INP | 15.42 | 2, 26 | 0, 29 | 15 | -0.091 | -0.0471 |
| offset_m12: comparator offset of about -12 codes | -4.60 mV at the comparator's INP | 15.42 | 26, 2 | 28, 0 | 14 + HALF | -0.091 | -0.0970 |
| overrun: comparator offset of about +21 codes: both searches clip | +8.05 mV at the comparator's INP | 15.42 | 0, 31 | 0, 31 | 16 | +0.057 | +0.0519 |
| bit3_edge: balance 0.3 code above the bit-3 threshold (code 8.3) | kit resistor on an output, balance 8.30 | 8.28 | 8, 8 | 8, 8 | 8 + HALF | +0.024 | +0.0196 |
| half_up: balance moved up by half a step | kit resistor on an output, balance 15.92 | 15.92 | 15, 15 | 15, 16 | 16 | -0.041 | +0.0024 |
| half_down: balance moved down by half a step | kit resistor on an output, balance 14.92 | 14.92 | 14, 14 | 14, 14 | 14 + HALF | -0.041 | -0.0472 |
| r2m_off: balance moved by 0.5 dB (about 5 codes) | kit resistor on an output, balance 20.42 | 20.41 | 20, 20 | 20, 20 | 20 + HALF | +0.009 | -0.0007 |
| rstn_at_vdd: RSTN released at 100 ns, as VDD becomes valid | RSTN released at 100 ns | 15.42 | 15, 15 | 15, 15 | 15 + HALF | +0.008 | +0.0020 |

Planned: A ends on floor(x - e - 0.004 e^2), B on floor(x + e - 0.004 e^2), each clipped to 0..31 (architecture, *Calibration*; review findings R15, R16); the planned imbalance is the trim bench's imbalance at their mean (HALF as half a step).
