* balun_core: the common-source/drain active balun. One nfet_01v8 M1 with R1 at its drain
* (OUTN, inverted) and R2 at its source (OUTP, in phase); one current flows through both, so
* at low frequency |OUTN/OUTP| = R1/R2. Body at VSS: body effect sets the balanced
* attenuation. R2 = R2M (always on) in parallel with the trim branches of balun_trim.
* Hand-written; sizes from build/tables/gmid_nfet_01v8_L0.15_tt.csv (scripts/gmid.py) and the
* res_high_po equations in scripts/trim_widths.py.
.subckt balun_core VDD VSS G OUTP OUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF
* M1: I_D 5.0 mA at V_ov ~0.2 V (gm/ID ~7.4, 45 uA/um from the L=0.15 table) -> W = 110 um;
* gm ~37 mS. L = 0.15 for the smallest Cgs and Cgd per gm (fT ~40 GHz there). 22 fingers of
* 5 um: 11 drain strips on OUTN (the tighter C1 budget) and 12 source strips on OUTP.
XM1 OUTN G OUTP VSS sky130_fd_pr__nfet_01v8 w=110 l=0.15 nf=22 ad=15.95 as=17.4 pd=116.4
+ ps=127
* R1: drain load, 50 ohm (I*R1 = 0.25 V leaves OUTN at 1.55 V); the trim's resistor length
* (4.5 um) so its head share matches R2's; w = 37.7 um (scripts/trim_widths.py)
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po w=37.745 l=4.5
* R2M: the always-on branch of R2, 60 ohm (52.8 ohm resistor + 7.2 ohm switch, 12 % share as
* every trim branch); with the 16 branches of the reset code R2 ~ 50 ohm
XRM OUTP nm VSS sky130_fd_pr__res_high_po w=35.742 l=4.5
* R2M's switch: gate at VDD, R_on = 767 ohm*um / 7.2 ohm = 107 um (22 fingers of 4.8 um)
XMM nm VDD VSS VSS sky130_fd_pr__nfet_01v8 w=106.528 l=0.15 nf=22 ad=15.447 as=16.851
+ pd=112.908 ps=123.172
Xtrim OUTP VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF balun_trim
* estimated wire loads (dropped once drawn): OUTN and OUTP each ~150 um of wide met2 to the
* mixer and detector taps, ~0.1 fF/um; G ~40 um from the bias tee
CwN OUTN VSS 15f
CwP OUTP VSS 15f
CwG G VSS 4f
.ends balun_core
