# Review cases of the calibration (generated)

Written by `scripts/review_cases.py` (`make review-cases`); do not edit. Each case ran
in a test copy of the project under build/review/, with its stimulus planted in the
copy only; `signoff sim` of `trim` and `cal` at tt in that copy: the drawn core extracted, the other blocks schematic.
One code's step of DN - DP at the comparator: 0.380 mV (`det` at tt:
det_gain 0.379 times 88 mV times one step).

| case | planted | balance x (trim) | searches A, B: planned | measured | final code | imbalance planned (dB) | measured (dB) |
|---|---|---|---|---|---|---|---|
| offset_p12: comparator offset of about +12 codes | +4.56 mV at the comparator's INP | 15.42 | 2, 26 | 0, 28 | 14 + HALF | -0.092 | -0.0971 |
| offset_m12: comparator offset of about -12 codes | -4.56 mV at the comparator's INP | 15.42 | 26, 2 | 28, 0 | 14 + HALF | -0.092 | -0.0969 |
| overrun: comparator offset of about +21 codes: both searches clip | +7.98 mV at the comparator's INP | 15.42 | 0, 31 | 0, 31 | 16 | +0.057 | +0.0519 |
| bit3_edge: balance 0.3 code above the bit-3 threshold (code 8.3) | kit resistor on an output, balance 8.30 | 8.30 | 8, 8 | 8, 8 | 8 + HALF | +0.022 | +0.0175 |

Planned: A ends on floor(x - e - 0.004 e^2), B on floor(x + e - 0.004 e^2), each clipped to 0..31 (architecture, *Calibration*; review findings R15, R16); the planned imbalance is the trim bench's imbalance at their mean (HALF as half a step).
