.subckt balun_trim S VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF
* code n turns on B0 .. B(n-1), each one equal step at 2.4 GHz; HALF half a step, on after
* a calibration; switches at the VSS end with R2M's share
* BRANCHES
* ---- begin typed out
* typed out by scripts/trim_widths.py --part trim: W_U = 0.35 um, unit strip 2.959 um (3907 ohm), switch share 0.12
* B0: 0.20941 mS, strip 4202.2 ohm
XRB0 S nb0 VSS sky130_fd_pr__res_high_po w=0.35 l=3.255
XMB0 nb0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.440 l=0.15 nf=2 ad=0.209 as=0.418 pd=2.020 ps=4.040
* B1: 0.21161 mS, strip 4158.6 ohm
XRB1 S nb1 VSS sky130_fd_pr__res_high_po w=0.35 l=3.212
XMB1 nb1 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.453 l=0.15 nf=2 ad=0.211 as=0.421 pd=2.033 ps=4.067
* B2: 0.21383 mS, strip 4115.4 ohm
XRB2 S nb2 VSS sky130_fd_pr__res_high_po w=0.35 l=3.168
XMB2 nb2 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.467 l=0.15 nf=2 ad=0.213 as=0.425 pd=2.047 ps=4.094
* B3: 0.21607 mS, strip 4072.7 ohm
XRB3 S nb3 VSS sky130_fd_pr__res_high_po w=0.35 l=3.125
XMB3 nb3 T3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.481 l=0.15 nf=2 ad=0.215 as=0.429 pd=2.061 ps=4.121
* B4: 0.21834 mS, strip 4030.3 ohm
XRB4 S nb4 VSS sky130_fd_pr__res_high_po w=0.35 l=3.083
XMB4 nb4 T4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.494 l=0.15 nf=2 ad=0.217 as=0.433 pd=2.074 ps=4.149
* B5: 0.22064 mS, strip 3988.4 ohm
XRB5 S nb5 VSS sky130_fd_pr__res_high_po w=0.35 l=3.040
XMB5 nb5 T5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.508 l=0.15 nf=2 ad=0.219 as=0.437 pd=2.088 ps=4.177
* B6: 0.22296 mS, strip 3946.9 ohm
XRB6 S nb6 VSS sky130_fd_pr__res_high_po w=0.35 l=2.999
XMB6 nb6 T6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.523 l=0.15 nf=2 ad=0.221 as=0.442 pd=2.103 ps=4.205
* B7: 0.22531 mS, strip 3905.8 ohm
XRB7 S nb7 VSS sky130_fd_pr__res_high_po w=0.35 l=2.957
XMB7 nb7 T7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.537 l=0.15 nf=2 ad=0.223 as=0.446 pd=2.117 ps=4.234
* B8: 0.22768 mS, strip 3865.0 ohm
XRB8 S nb8 VSS sky130_fd_pr__res_high_po w=0.35 l=2.916
XMB8 nb8 T8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.551 l=0.15 nf=2 ad=0.225 as=0.450 pd=2.131 ps=4.263
* B9: 0.23008 mS, strip 3824.7 ohm
XRB9 S nb9 VSS sky130_fd_pr__res_high_po w=0.35 l=2.876
XMB9 nb9 T9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.566 l=0.15 nf=2 ad=0.227 as=0.454 pd=2.146 ps=4.292
* B10: 0.23251 mS, strip 3784.7 ohm
XRB10 S nb10 VSS sky130_fd_pr__res_high_po w=0.35 l=2.836
XMB10 nb10 T10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.581 l=0.15 nf=2 ad=0.229 as=0.458 pd=2.161 ps=4.322
* B11: 0.23497 mS, strip 3745.2 ohm
XRB11 S nb11 VSS sky130_fd_pr__res_high_po w=0.35 l=2.796
XMB11 nb11 T11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.596 l=0.15 nf=2 ad=0.231 as=0.463 pd=2.176 ps=4.352
* B12: 0.23746 mS, strip 3706.0 ohm
XRB12 S nb12 VSS sky130_fd_pr__res_high_po w=0.35 l=2.757
XMB12 nb12 T12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.611 l=0.15 nf=2 ad=0.234 as=0.467 pd=2.191 ps=4.382
* B13: 0.23997 mS, strip 3667.1 ohm
XRB13 S nb13 VSS sky130_fd_pr__res_high_po w=0.35 l=2.718
XMB13 nb13 T13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.626 l=0.15 nf=2 ad=0.236 as=0.472 pd=2.206 ps=4.413
* B14: 0.24251 mS, strip 3628.6 ohm
XRB14 S nb14 VSS sky130_fd_pr__res_high_po w=0.35 l=2.679
XMB14 nb14 T14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.642 l=0.15 nf=2 ad=0.238 as=0.476 pd=2.222 ps=4.444
* B15: 0.24509 mS, strip 3590.5 ohm
XRB15 S nb15 VSS sky130_fd_pr__res_high_po w=0.35 l=2.641
XMB15 nb15 T15 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.658 l=0.15 nf=2 ad=0.240 as=0.481 pd=2.238 ps=4.475
* B16: 0.24769 mS, strip 3552.8 ohm
XRB16 S nb16 VSS sky130_fd_pr__res_high_po w=0.35 l=2.603
XMB16 nb16 T16 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.674 l=0.15 nf=2 ad=0.243 as=0.485 pd=2.254 ps=4.507
* B17: 0.25033 mS, strip 3515.3 ohm
XRB17 S nb17 VSS sky130_fd_pr__res_high_po w=0.35 l=2.565
XMB17 nb17 T17 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.690 l=0.15 nf=2 ad=0.245 as=0.490 pd=2.270 ps=4.539
* B18: 0.25300 mS, strip 3478.3 ohm
XRB18 S nb18 VSS sky130_fd_pr__res_high_po w=0.35 l=2.528
XMB18 nb18 T18 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.706 l=0.15 nf=2 ad=0.247 as=0.495 pd=2.286 ps=4.572
* B19: 0.25570 mS, strip 3441.5 ohm
XRB19 S nb19 VSS sky130_fd_pr__res_high_po w=0.35 l=2.491
XMB19 nb19 T19 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.722 l=0.15 nf=2 ad=0.250 as=0.499 pd=2.302 ps=4.605
* B20: 0.25844 mS, strip 3405.1 ohm
XRB20 S nb20 VSS sky130_fd_pr__res_high_po w=0.35 l=2.454
XMB20 nb20 T20 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.739 l=0.15 nf=2 ad=0.252 as=0.504 pd=2.319 ps=4.638
* B21: 0.26120 mS, strip 3369.0 ohm
XRB21 S nb21 VSS sky130_fd_pr__res_high_po w=0.35 l=2.418
XMB21 nb21 T21 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.756 l=0.15 nf=2 ad=0.255 as=0.509 pd=2.336 ps=4.672
* B22: 0.26400 mS, strip 3333.3 ohm
XRB22 S nb22 VSS sky130_fd_pr__res_high_po w=0.35 l=2.382
XMB22 nb22 T22 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.773 l=0.15 nf=2 ad=0.257 as=0.514 pd=2.353 ps=4.706
* B23: 0.26684 mS, strip 3297.8 ohm
XRB23 S nb23 VSS sky130_fd_pr__res_high_po w=0.35 l=2.346
XMB23 nb23 T23 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.790 l=0.15 nf=2 ad=0.260 as=0.519 pd=2.370 ps=4.741
* B24: 0.26971 mS, strip 3262.7 ohm
XRB24 S nb24 VSS sky130_fd_pr__res_high_po w=0.35 l=2.311
XMB24 nb24 T24 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.808 l=0.15 nf=2 ad=0.262 as=0.524 pd=2.388 ps=4.776
* B25: 0.27262 mS, strip 3227.9 ohm
XRB25 S nb25 VSS sky130_fd_pr__res_high_po w=0.35 l=2.276
XMB25 nb25 T25 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.826 l=0.15 nf=2 ad=0.265 as=0.529 pd=2.406 ps=4.811
* B26: 0.27556 mS, strip 3193.4 ohm
XRB26 S nb26 VSS sky130_fd_pr__res_high_po w=0.35 l=2.241
XMB26 nb26 T26 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.844 l=0.15 nf=2 ad=0.267 as=0.535 pd=2.424 ps=4.847
* B27: 0.27855 mS, strip 3159.3 ohm
XRB27 S nb27 VSS sky130_fd_pr__res_high_po w=0.35 l=2.207
XMB27 nb27 T27 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.862 l=0.15 nf=2 ad=0.270 as=0.540 pd=2.442 ps=4.884
* B28: 0.28157 mS, strip 3125.4 ohm
XRB28 S nb28 VSS sky130_fd_pr__res_high_po w=0.35 l=2.173
XMB28 nb28 T28 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.880 l=0.15 nf=2 ad=0.273 as=0.545 pd=2.460 ps=4.921
* B29: 0.28463 mS, strip 3091.8 ohm
XRB29 S nb29 VSS sky130_fd_pr__res_high_po w=0.35 l=2.139
XMB29 nb29 T29 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.899 l=0.15 nf=2 ad=0.275 as=0.551 pd=2.479 ps=4.958
* B30: 0.28772 mS, strip 3058.5 ohm
XRB30 S nb30 VSS sky130_fd_pr__res_high_po w=0.35 l=2.106
XMB30 nb30 T30 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.918 l=0.15 nf=2 ad=0.278 as=0.556 pd=2.498 ps=4.996
* H: 0.12347 mS, strip 7127.1 ohm
XRH S nh VSS sky130_fd_pr__res_high_po w=0.35 l=6.195
XMH nh HALF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.834 l=0.15 nf=1 ad=0.242 as=0.242 pd=2.249 ps=2.249
* ---- end typed out
.ends balun_trim
