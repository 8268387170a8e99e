.subckt balun_top VDD VSS RFIN OUTP OUTN CLK RSTN DONE
* parent of the five blocks and the logic; decks .include it and define balun_cal_vl

* BLOCKS
XBIAS VDD VSS RFIN G NB VDB balun_bias
XCORE VDD VSS G OUTP OUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ HALF balun_core
XDET VDD VSS OUTP OUTN NB VDB DET_EN SWAP DP DN balun_det
* DN on INP: Q = 1 when OUTN is larger (SWAP low)
XCMP VDD VSS DN DP CMP_CLK Q balun_cmp
XLOGIC VDD VSS CLK RSTN Q T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ HALF SWAP CMP_CLK DET_EN DONE balun_logic

* WIRE LOADS
* estimated, outside the drawn core: OUTN, OUTP ~150 um of wide met2 to the mixer and
* detector taps; G ~40 um from the bias tee
CwN OUTN VSS 15f
CwP OUTP VSS 15f
CwG G VSS 4f
* estimated, one per route: trim lines and HALF ~150 um of met2 to the switch row
CwT0 T0 VSS 15f
CwT1 T1 VSS 15f
CwT2 T2 VSS 15f
CwT3 T3 VSS 15f
CwT4 T4 VSS 15f
CwT5 T5 VSS 15f
CwT6 T6 VSS 15f
CwT7 T7 VSS 15f
CwT8 T8 VSS 15f
CwT9 T9 VSS 15f
CwT10 T10 VSS 15f
CwT11 T11 VSS 15f
CwT12 T12 VSS 15f
CwT13 T13 VSS 15f
CwT14 T14 VSS 15f
CwT15 T15 VSS 15f
CwT16 T16 VSS 15f
CwT17 T17 VSS 15f
CwT18 T18 VSS 15f
CwT19 T19 VSS 15f
CwT20 T20 VSS 15f
CwT21 T21 VSS 15f
CwT22 T22 VSS 15f
CwT23 T23 VSS 15f
CwT24 T24 VSS 15f
CwT25 T25 VSS 15f
CwT26 T26 VSS 15f
CwT27 T27 VSS 15f
CwT28 T28 VSS 15f
CwT29 T29 VSS 15f
CwT30 T30 VSS 15f
CwH HALF VSS 15f
* ~100 um to the detectors and comparator
CwCK CMP_CLK VSS 10f
CwEN DET_EN VSS 10f
CwSW SWAP VSS 10f
* ~30 um
CwQ Q VSS 3f
* ~50 um to the pin
CwD DONE VSS 5f
.ends balun_top
