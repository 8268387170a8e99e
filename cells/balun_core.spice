.subckt balun_core VDD VSS G OUTP OUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF
* M1
* 5.0 mA at V_ov ~0.2 V (45 uA/um at L = 0.15), gm ~37 mS; 22 fingers of 5 um,
* 11 drain strips on OUTN (the tighter C1 budget), 12 source strips on OUTP
XM1 OUTN G OUTP VSS sky130_fd_pr__nfet_01v8 w=110 l=0.15 nf=22 ad=15.95 as=17.4 pd=116.4
+ ps=127
* R1 AND R2M
* unit strips of the trim's width, as long as its middle branch: R1/R2M is a count, R2M's head
* share is the branches'. XMM takes the branches' share of R2M; XMPT (pfet, gate at VSS) takes
* that share of R1, so R1/R2 follows R_on over supply and resistor corner (balance near code 16)
* ---- begin typed out
* typed out by scripts/trim_widths.py --part core: W_U = 0.35 um, unit strip 2.959 um (3907 ohm), switch share 0.12
* R1: pfet 6.24 ohm (12.6 %) and 90 unit strips, 43.41 ohm
XMPT nt VSS VDD VDD sky130_fd_pr__pfet_01v8 w=548.787 l=0.15 nf=110 ad=79.574 as=81.021 pd=580.687 ps=591.245
XR1_1 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_2 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_3 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_4 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_5 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_6 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_7 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_8 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_9 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_10 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_11 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_12 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_13 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_14 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_15 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_16 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_17 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_18 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_19 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_20 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_21 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_22 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_23 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_24 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_25 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_26 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_27 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_28 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_29 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_30 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_31 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_32 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_33 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_34 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_35 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_36 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_37 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_38 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_39 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_40 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_41 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_42 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_43 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_44 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_45 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_46 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_47 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_48 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_49 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_50 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_51 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_52 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_53 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_54 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_55 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_56 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_57 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_58 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_59 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_60 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_61 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_62 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_63 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_64 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_65 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_66 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_67 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_68 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_69 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_70 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_71 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_72 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_73 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_74 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_75 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_76 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_77 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_78 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_79 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_80 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_81 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_82 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_83 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_84 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_85 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_86 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_87 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_88 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_89 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XR1_90 nt OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
* R2M: 74 unit strips, 52.80 ohm, and its switch, 7.20 ohm
XRM_1 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_2 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_3 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_4 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_5 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_6 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_7 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_8 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_9 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_10 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_11 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_12 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_13 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_14 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_15 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_16 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_17 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_18 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_19 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_20 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_21 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_22 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_23 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_24 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_25 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_26 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_27 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_28 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_29 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_30 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_31 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_32 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_33 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_34 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_35 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_36 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_37 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_38 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_39 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_40 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_41 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_42 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_43 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_44 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_45 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_46 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_47 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_48 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_49 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_50 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_51 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_52 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_53 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_54 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_55 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_56 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_57 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_58 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_59 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_60 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_61 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_62 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_63 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_64 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_65 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_66 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_67 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_68 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_69 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_70 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_71 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_72 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_73 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRM_74 OUTP nm VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XMM nm VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=112.722 l=0.15 nf=136 ad=16.345 as=16.585 pd=152.162 ps=154.400
* ---- end typed out
* R2 TRIM
Xtrim OUTP VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF balun_trim
.ends balun_core
