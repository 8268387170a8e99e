* balun_trim: the 5-bit trim on R2, as 31 unary-geometric branches behind a thermometer code
* plus the half-step branch HALF. Parallel to R2M (in balun_core) at the source output S.
*
*   G(n) = G0*r_0*...*r_(n-1)   code n turns on branches 0 .. n-1, branch k adds G(k)*(r_k-1),
*                        G0 = 1/R2M = 1/60 ohm; r_k gives 0.0984 dB a code AT 2.4 GHz, the
*                        centre of the window (span >= 3.0 dB needs >= 0.0968, steps <= 0.100):
*                        the DC values are pre-distorted by a fit to the core's 2.4 GHz .ac,
*                        since omega*R2*C2 and off-branch leakage shrink steps by 3-5 %
*   HALF                 half a step at mid code: off while the detectors run, on
*                        afterwards, so the truncating search rounds
* Each branch: one res_high_po (head at S, r0) and one nfet_01v8 switch at the VSS end, so
* an off branch hangs only its resistor's top-end capacitance on S and its switch's small
* drain capacitance behind ~4 kohm (omega*R*C < 0.1 at 2.4 GHz, Re(Y) < 1 % of on).
* Switch width is proportional to branch conductance (R_on = 12 % of every branch, R2M's
* always-on switch included), so R_on drift over supply and temperature keeps the ratios.
* Resistors all 4.5 um long (width proportional to conductance), so head and body keep the
* same share to within a few per cent in every branch (head TC 0, body +514 ppm/K).
* The smallest branches are 0.40 um wide: segment mismatch (sigma(g) ~2.4 %) is larger
* than the 0.5 % wanted; the spread of step_max_db over mismatch is to be recorded.
*
* The device lines below, between the marks, are typed out by scripts/trim_widths.py
* (widths solved from the kit model's res_high_po equations); the rest is hand-written.
.subckt balun_trim S VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF
* ---- begin typed out
* typed out by scripts/trim_widths.py --part trim: 0.0984 dB a code at 2.4 GHz, R2M = 60.0 ohm, switch share 0.12, L = 4.5 um
* B0: G = 0.19939 mS, resistor 4413.5 ohm, switch 12 % of the branch
XRB0 S nb0 VSS sky130_fd_pr__res_high_po w=0.425 l=4.5
XMB0 nb0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.274 l=0.15 nf=1 ad=0.369 as=0.369 pd=3.128 ps=3.128
* B1: G = 0.20158 mS, resistor 4365.4 ohm, switch 12 % of the branch
XRB1 S nb1 VSS sky130_fd_pr__res_high_po w=0.429 l=4.5
XMB1 nb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.288 l=0.15 nf=1 ad=0.374 as=0.374 pd=3.156 ps=3.156
* B2: G = 0.20380 mS, resistor 4318.0 ohm, switch 12 % of the branch
XRB2 S nb2 VSS sky130_fd_pr__res_high_po w=0.434 l=4.5
XMB2 nb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.303 l=0.15 nf=1 ad=0.378 as=0.378 pd=3.186 ps=3.186
* B3: G = 0.20603 mS, resistor 4271.1 ohm, switch 12 % of the branch
XRB3 S nb3 VSS sky130_fd_pr__res_high_po w=0.438 l=4.5
XMB3 nb3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.317 l=0.15 nf=1 ad=0.382 as=0.382 pd=3.214 ps=3.214
* B4: G = 0.20829 mS, resistor 4224.8 ohm, switch 12 % of the branch
XRB4 S nb4 VSS sky130_fd_pr__res_high_po w=0.443 l=4.5
XMB4 nb4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.331 l=0.15 nf=1 ad=0.386 as=0.386 pd=3.242 ps=3.242
* B5: G = 0.21058 mS, resistor 4179.0 ohm, switch 12 % of the branch
XRB5 S nb5 VSS sky130_fd_pr__res_high_po w=0.447 l=4.5
XMB5 nb5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.346 l=0.15 nf=1 ad=0.39 as=0.39 pd=3.272 ps=3.272
* B6: G = 0.21288 mS, resistor 4133.8 ohm, switch 12 % of the branch
XRB6 S nb6 VSS sky130_fd_pr__res_high_po w=0.452 l=4.5
XMB6 nb6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.361 l=0.15 nf=1 ad=0.395 as=0.395 pd=3.302 ps=3.302
* B7: G = 0.21521 mS, resistor 4089.1 ohm, switch 12 % of the branch
XRB7 S nb7 VSS sky130_fd_pr__res_high_po w=0.456 l=4.5
XMB7 nb7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.376 l=0.15 nf=1 ad=0.399 as=0.399 pd=3.332 ps=3.332
* B8: G = 0.21756 mS, resistor 4044.9 ohm, switch 12 % of the branch
XRB8 S nb8 VSS sky130_fd_pr__res_high_po w=0.461 l=4.5
XMB8 nb8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.391 l=0.15 nf=1 ad=0.403 as=0.403 pd=3.362 ps=3.362
* B9: G = 0.21993 mS, resistor 4001.2 ohm, switch 12 % of the branch
XRB9 S nb9 VSS sky130_fd_pr__res_high_po w=0.466 l=4.5
XMB9 nb9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.406 l=0.15 nf=1 ad=0.408 as=0.408 pd=3.392 ps=3.392
* B10: G = 0.22233 mS, resistor 3958.0 ohm, switch 12 % of the branch
XRB10 S nb10 VSS sky130_fd_pr__res_high_po w=0.471 l=4.5
XMB10 nb10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.421 l=0.15 nf=1 ad=0.412 as=0.412 pd=3.422 ps=3.422
* B11: G = 0.22475 mS, resistor 3915.4 ohm, switch 12 % of the branch
XRB11 S nb11 VSS sky130_fd_pr__res_high_po w=0.475 l=4.5
XMB11 nb11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.437 l=0.15 nf=1 ad=0.417 as=0.417 pd=3.454 ps=3.454
* B12: G = 0.22720 mS, resistor 3873.2 ohm, switch 12 % of the branch
XRB12 S nb12 VSS sky130_fd_pr__res_high_po w=0.48 l=4.5
XMB12 nb12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.452 l=0.15 nf=1 ad=0.421 as=0.421 pd=3.484 ps=3.484
* B13: G = 0.22967 mS, resistor 3831.6 ohm, switch 12 % of the branch
XRB13 S nb13 VSS sky130_fd_pr__res_high_po w=0.485 l=4.5
XMB13 nb13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.468 l=0.15 nf=1 ad=0.426 as=0.426 pd=3.516 ps=3.516
* B14: G = 0.23216 mS, resistor 3790.4 ohm, switch 12 % of the branch
XRB14 S nb14 VSS sky130_fd_pr__res_high_po w=0.49 l=4.5
XMB14 nb14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.484 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.548 ps=3.548
* B15: G = 0.23468 mS, resistor 3749.7 ohm, switch 12 % of the branch
XRB15 S nb15 VSS sky130_fd_pr__res_high_po w=0.495 l=4.5
XMB15 nb15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.500 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* B16: G = 0.23723 mS, resistor 3709.5 ohm, switch 12 % of the branch
XRB16 S nb16 VSS sky130_fd_pr__res_high_po w=0.5 l=4.5
XMB16 nb16 T16 VSS VSS sky130_fd_pr__nfet_01v8 w=1.516 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.612 ps=3.612
* B17: G = 0.23980 mS, resistor 3669.8 ohm, switch 12 % of the branch
XRB17 S nb17 VSS sky130_fd_pr__res_high_po w=0.505 l=4.5
XMB17 nb17 T17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.533 l=0.15 nf=1 ad=0.445 as=0.445 pd=3.646 ps=3.646
* B18: G = 0.24239 mS, resistor 3630.5 ohm, switch 12 % of the branch
XRB18 S nb18 VSS sky130_fd_pr__res_high_po w=0.511 l=4.5
XMB18 nb18 T18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.549 l=0.15 nf=1 ad=0.449 as=0.449 pd=3.678 ps=3.678
* B19: G = 0.24501 mS, resistor 3591.6 ohm, switch 12 % of the branch
XRB19 S nb19 VSS sky130_fd_pr__res_high_po w=0.516 l=4.5
XMB19 nb19 T19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.566 l=0.15 nf=1 ad=0.454 as=0.454 pd=3.712 ps=3.712
* B20: G = 0.24766 mS, resistor 3553.3 ohm, switch 12 % of the branch
XRB20 S nb20 VSS sky130_fd_pr__res_high_po w=0.521 l=4.5
XMB20 nb20 T20 VSS VSS sky130_fd_pr__nfet_01v8 w=1.583 l=0.15 nf=1 ad=0.459 as=0.459 pd=3.746 ps=3.746
* B21: G = 0.25033 mS, resistor 3515.3 ohm, switch 12 % of the branch
XRB21 S nb21 VSS sky130_fd_pr__res_high_po w=0.526 l=4.5
XMB21 nb21 T21 VSS VSS sky130_fd_pr__nfet_01v8 w=1.600 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* B22: G = 0.25303 mS, resistor 3477.8 ohm, switch 12 % of the branch
XRB22 S nb22 VSS sky130_fd_pr__res_high_po w=0.532 l=4.5
XMB22 nb22 T22 VSS VSS sky130_fd_pr__nfet_01v8 w=1.617 l=0.15 nf=1 ad=0.469 as=0.469 pd=3.814 ps=3.814
* B23: G = 0.25576 mS, resistor 3440.8 ohm, switch 12 % of the branch
XRB23 S nb23 VSS sky130_fd_pr__res_high_po w=0.537 l=4.5
XMB23 nb23 T23 VSS VSS sky130_fd_pr__nfet_01v8 w=1.635 l=0.15 nf=1 ad=0.474 as=0.474 pd=3.85 ps=3.85
* B24: G = 0.25851 mS, resistor 3404.1 ohm, switch 12 % of the branch
XRB24 S nb24 VSS sky130_fd_pr__res_high_po w=0.543 l=4.5
XMB24 nb24 T24 VSS VSS sky130_fd_pr__nfet_01v8 w=1.652 l=0.15 nf=1 ad=0.479 as=0.479 pd=3.884 ps=3.884
* B25: G = 0.26129 mS, resistor 3367.9 ohm, switch 12 % of the branch
XRB25 S nb25 VSS sky130_fd_pr__res_high_po w=0.548 l=4.5
XMB25 nb25 T25 VSS VSS sky130_fd_pr__nfet_01v8 w=1.670 l=0.15 nf=1 ad=0.484 as=0.484 pd=3.92 ps=3.92
* B26: G = 0.26410 mS, resistor 3332.1 ohm, switch 12 % of the branch
XRB26 S nb26 VSS sky130_fd_pr__res_high_po w=0.554 l=4.5
XMB26 nb26 T26 VSS VSS sky130_fd_pr__nfet_01v8 w=1.688 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.956 ps=3.956
* B27: G = 0.26693 mS, resistor 3296.8 ohm, switch 12 % of the branch
XRB27 S nb27 VSS sky130_fd_pr__res_high_po w=0.559 l=4.5
XMB27 nb27 T27 VSS VSS sky130_fd_pr__nfet_01v8 w=1.706 l=0.15 nf=1 ad=0.495 as=0.495 pd=3.992 ps=3.992
* B28: G = 0.26979 mS, resistor 3261.8 ohm, switch 12 % of the branch
XRB28 S nb28 VSS sky130_fd_pr__res_high_po w=0.565 l=4.5
XMB28 nb28 T28 VSS VSS sky130_fd_pr__nfet_01v8 w=1.724 l=0.15 nf=1 ad=0.5 as=0.5 pd=4.028 ps=4.028
* B29: G = 0.27268 mS, resistor 3227.2 ohm, switch 12 % of the branch
XRB29 S nb29 VSS sky130_fd_pr__res_high_po w=0.571 l=4.5
XMB29 nb29 T29 VSS VSS sky130_fd_pr__nfet_01v8 w=1.743 l=0.15 nf=1 ad=0.505 as=0.505 pd=4.066 ps=4.066
* B30: G = 0.27560 mS, resistor 3193.1 ohm, switch 12 % of the branch
XRB30 S nb30 VSS sky130_fd_pr__res_high_po w=0.577 l=4.5
XMB30 nb30 T30 VSS VSS sky130_fd_pr__nfet_01v8 w=1.762 l=0.15 nf=1 ad=0.511 as=0.511 pd=4.104 ps=4.104
* H: G = 0.11827 mS, resistor 7440.8 ohm, switch 12 % of the branch
XRH S nh VSS sky130_fd_pr__res_high_po w=0.413 l=8.0
XMH nh HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.756 l=0.15 nf=1 ad=0.219 as=0.219 pd=2.092 ps=2.092
* ---- end typed out
* estimated wire loads: the array's common rail to S (~60 um of met1/met2 over field)
CwS S VSS 6f
.ends balun_trim
