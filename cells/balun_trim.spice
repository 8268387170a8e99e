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
* drain capacitance behind ~4 kohm (omega*R*C ~0.1 at 2.4 GHz, Re(Y) ~1 % of on).
* Switch width is proportional to branch conductance (R_on = 10 % of every branch, R2M's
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
* typed out by scripts/trim_widths.py --part trim: 0.0984 dB a code at 2.4 GHz, R2M = 60.0 ohm, switch share 0.1, L = 4.5 um
* B0: G = 0.20060 mS, resistor 4486.6 ohm, switch 10 % of the branch
XRB0 S nb0 VSS sky130_fd_pr__res_high_po w=0.419 l=4.5
XMB0 nb0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.539 l=0.15 nf=1 ad=0.446 as=0.446 pd=3.658 ps=3.658
* B1: G = 0.20281 mS, resistor 4437.7 ohm, switch 10 % of the branch
XRB1 S nb1 VSS sky130_fd_pr__res_high_po w=0.423 l=4.5
XMB1 nb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.556 l=0.15 nf=1 ad=0.451 as=0.451 pd=3.692 ps=3.692
* B2: G = 0.20504 mS, resistor 4389.4 ohm, switch 10 % of the branch
XRB2 S nb2 VSS sky130_fd_pr__res_high_po w=0.427 l=4.5
XMB2 nb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.573 l=0.15 nf=1 ad=0.456 as=0.456 pd=3.726 ps=3.726
* B3: G = 0.20729 mS, resistor 4341.7 ohm, switch 10 % of the branch
XRB3 S nb3 VSS sky130_fd_pr__res_high_po w=0.432 l=4.5
XMB3 nb3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.590 l=0.15 nf=1 ad=0.461 as=0.461 pd=3.76 ps=3.76
* B4: G = 0.20957 mS, resistor 4294.5 ohm, switch 10 % of the branch
XRB4 S nb4 VSS sky130_fd_pr__res_high_po w=0.436 l=4.5
XMB4 nb4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.607 l=0.15 nf=1 ad=0.466 as=0.466 pd=3.794 ps=3.794
* B5: G = 0.21187 mS, resistor 4247.9 ohm, switch 10 % of the branch
XRB5 S nb5 VSS sky130_fd_pr__res_high_po w=0.44 l=4.5
XMB5 nb5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.625 l=0.15 nf=1 ad=0.471 as=0.471 pd=3.83 ps=3.83
* B6: G = 0.21419 mS, resistor 4201.8 ohm, switch 10 % of the branch
XRB6 S nb6 VSS sky130_fd_pr__res_high_po w=0.445 l=4.5
XMB6 nb6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.643 l=0.15 nf=1 ad=0.476 as=0.476 pd=3.866 ps=3.866
* B7: G = 0.21654 mS, resistor 4156.3 ohm, switch 10 % of the branch
XRB7 S nb7 VSS sky130_fd_pr__res_high_po w=0.45 l=4.5
XMB7 nb7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.661 l=0.15 nf=1 ad=0.482 as=0.482 pd=3.902 ps=3.902
* B8: G = 0.21891 mS, resistor 4111.3 ohm, switch 10 % of the branch
XRB8 S nb8 VSS sky130_fd_pr__res_high_po w=0.454 l=4.5
XMB8 nb8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.679 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.938 ps=3.938
* B9: G = 0.22130 mS, resistor 4066.9 ohm, switch 10 % of the branch
XRB9 S nb9 VSS sky130_fd_pr__res_high_po w=0.459 l=4.5
XMB9 nb9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.697 l=0.15 nf=1 ad=0.492 as=0.492 pd=3.974 ps=3.974
* B10: G = 0.22372 mS, resistor 4023.0 ohm, switch 10 % of the branch
XRB10 S nb10 VSS sky130_fd_pr__res_high_po w=0.463 l=4.5
XMB10 nb10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.716 l=0.15 nf=1 ad=0.498 as=0.498 pd=4.012 ps=4.012
* B11: G = 0.22616 mS, resistor 3979.6 ohm, switch 10 % of the branch
XRB11 S nb11 VSS sky130_fd_pr__res_high_po w=0.468 l=4.5
XMB11 nb11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.735 l=0.15 nf=1 ad=0.503 as=0.503 pd=4.05 ps=4.05
* B12: G = 0.22862 mS, resistor 3936.7 ohm, switch 10 % of the branch
XRB12 S nb12 VSS sky130_fd_pr__res_high_po w=0.473 l=4.5
XMB12 nb12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.754 l=0.15 nf=1 ad=0.509 as=0.509 pd=4.088 ps=4.088
* B13: G = 0.23111 mS, resistor 3894.3 ohm, switch 10 % of the branch
XRB13 S nb13 VSS sky130_fd_pr__res_high_po w=0.478 l=4.5
XMB13 nb13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.773 l=0.15 nf=1 ad=0.514 as=0.514 pd=4.126 ps=4.126
* B14: G = 0.23362 mS, resistor 3852.4 ohm, switch 10 % of the branch
XRB14 S nb14 VSS sky130_fd_pr__res_high_po w=0.483 l=4.5
XMB14 nb14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.792 l=0.15 nf=1 ad=0.52 as=0.52 pd=4.164 ps=4.164
* B15: G = 0.23616 mS, resistor 3811.0 ohm, switch 10 % of the branch
XRB15 S nb15 VSS sky130_fd_pr__res_high_po w=0.488 l=4.5
XMB15 nb15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.811 l=0.15 nf=1 ad=0.525 as=0.525 pd=4.202 ps=4.202
* B16: G = 0.23872 mS, resistor 3770.1 ohm, switch 10 % of the branch
XRB16 S nb16 VSS sky130_fd_pr__res_high_po w=0.493 l=4.5
XMB16 nb16 T16 VSS VSS sky130_fd_pr__nfet_01v8 w=1.831 l=0.15 nf=1 ad=0.531 as=0.531 pd=4.242 ps=4.242
* B17: G = 0.24131 mS, resistor 3729.6 ohm, switch 10 % of the branch
XRB17 S nb17 VSS sky130_fd_pr__res_high_po w=0.498 l=4.5
XMB17 nb17 T17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.851 l=0.15 nf=1 ad=0.537 as=0.537 pd=4.282 ps=4.282
* B18: G = 0.24392 mS, resistor 3689.7 ohm, switch 10 % of the branch
XRB18 S nb18 VSS sky130_fd_pr__res_high_po w=0.503 l=4.5
XMB18 nb18 T18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.871 l=0.15 nf=1 ad=0.543 as=0.543 pd=4.322 ps=4.322
* B19: G = 0.24656 mS, resistor 3650.2 ohm, switch 10 % of the branch
XRB19 S nb19 VSS sky130_fd_pr__res_high_po w=0.508 l=4.5
XMB19 nb19 T19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.891 l=0.15 nf=1 ad=0.548 as=0.548 pd=4.362 ps=4.362
* B20: G = 0.24923 mS, resistor 3611.1 ohm, switch 10 % of the branch
XRB20 S nb20 VSS sky130_fd_pr__res_high_po w=0.513 l=4.5
XMB20 nb20 T20 VSS VSS sky130_fd_pr__nfet_01v8 w=1.912 l=0.15 nf=1 ad=0.554 as=0.554 pd=4.404 ps=4.404
* B21: G = 0.25192 mS, resistor 3572.6 ohm, switch 10 % of the branch
XRB21 S nb21 VSS sky130_fd_pr__res_high_po w=0.518 l=4.5
XMB21 nb21 T21 VSS VSS sky130_fd_pr__nfet_01v8 w=1.932 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.444 ps=4.444
* B22: G = 0.25464 mS, resistor 3534.4 ohm, switch 10 % of the branch
XRB22 S nb22 VSS sky130_fd_pr__res_high_po w=0.524 l=4.5
XMB22 nb22 T22 VSS VSS sky130_fd_pr__nfet_01v8 w=1.953 l=0.15 nf=1 ad=0.566 as=0.566 pd=4.486 ps=4.486
* B23: G = 0.25738 mS, resistor 3496.8 ohm, switch 10 % of the branch
XRB23 S nb23 VSS sky130_fd_pr__res_high_po w=0.529 l=4.5
XMB23 nb23 T23 VSS VSS sky130_fd_pr__nfet_01v8 w=1.974 l=0.15 nf=1 ad=0.572 as=0.572 pd=4.528 ps=4.528
* B24: G = 0.26015 mS, resistor 3459.5 ohm, switch 10 % of the branch
XRB24 S nb24 VSS sky130_fd_pr__res_high_po w=0.534 l=4.5
XMB24 nb24 T24 VSS VSS sky130_fd_pr__nfet_01v8 w=1.995 l=0.15 nf=1 ad=0.579 as=0.579 pd=4.57 ps=4.57
* B25: G = 0.26295 mS, resistor 3422.7 ohm, switch 10 % of the branch
XRB25 S nb25 VSS sky130_fd_pr__res_high_po w=0.54 l=4.5
XMB25 nb25 T25 VSS VSS sky130_fd_pr__nfet_01v8 w=2.017 l=0.15 nf=1 ad=0.585 as=0.585 pd=4.614 ps=4.614
* B26: G = 0.26578 mS, resistor 3386.3 ohm, switch 10 % of the branch
XRB26 S nb26 VSS sky130_fd_pr__res_high_po w=0.545 l=4.5
XMB26 nb26 T26 VSS VSS sky130_fd_pr__nfet_01v8 w=2.039 l=0.15 nf=1 ad=0.591 as=0.591 pd=4.658 ps=4.658
* B27: G = 0.26863 mS, resistor 3350.3 ohm, switch 10 % of the branch
XRB27 S nb27 VSS sky130_fd_pr__res_high_po w=0.551 l=4.5
XMB27 nb27 T27 VSS VSS sky130_fd_pr__nfet_01v8 w=2.060 l=0.15 nf=1 ad=0.597 as=0.597 pd=4.7 ps=4.7
* B28: G = 0.27151 mS, resistor 3314.8 ohm, switch 10 % of the branch
XRB28 S nb28 VSS sky130_fd_pr__res_high_po w=0.557 l=4.5
XMB28 nb28 T28 VSS VSS sky130_fd_pr__nfet_01v8 w=2.082 l=0.15 nf=1 ad=0.604 as=0.604 pd=4.744 ps=4.744
* B29: G = 0.27442 mS, resistor 3279.6 ohm, switch 10 % of the branch
XRB29 S nb29 VSS sky130_fd_pr__res_high_po w=0.562 l=4.5
XMB29 nb29 T29 VSS VSS sky130_fd_pr__nfet_01v8 w=2.105 l=0.15 nf=1 ad=0.61 as=0.61 pd=4.79 ps=4.79
* B30: G = 0.27736 mS, resistor 3244.9 ohm, switch 10 % of the branch
XRB30 S nb30 VSS sky130_fd_pr__res_high_po w=0.568 l=4.5
XMB30 nb30 T30 VSS VSS sky130_fd_pr__nfet_01v8 w=2.127 l=0.15 nf=1 ad=0.617 as=0.617 pd=4.834 ps=4.834
* H: G = 0.11901 mS, resistor 7562.4 ohm, switch 10 % of the branch
XRH S nh VSS sky130_fd_pr__res_high_po w=0.407 l=8.0
XMH nh HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.913 l=0.15 nf=1 ad=0.265 as=0.265 pd=2.406 ps=2.406
* ---- end typed out
* estimated wire loads: the array's common rail to S (~60 um of met1/met2 over field)
CwS S VSS 6f
.ends balun_trim
