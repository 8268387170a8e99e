trim_ron: on-resistance of the trim's switches and of R1's pfet, for scripts/trim_widths.py
* PRINTED
*   ron_w_*, ronp_w_5   R_on*w in ohm*um, small signal at 2.4 GHz
.param vdd=1.8

* SWITCHES
* nfet_01v8_lvt, two fingers of wf on a shared drain, gate at vdd; drain at 31 mV, the
* switches' V_DS at OUTP's 0.25 V and a 12 % share
VG G 0 {vdd}
VD45 D45 0 DC 0.031 AC 1
X45 D45 G 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
VD55 D55 0 DC 0.031 AC 1
X55 D55 G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 nf=2 ad=0.1595 as=0.319 pd=1.68 ps=3.36
VD65 D65 0 DC 0.031 AC 1
X65 D65 G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
VD75 D75 0 DC 0.031 AC 1
X75 D75 G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
VD85 D85 0 DC 0.031 AC 1
X85 D85 G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 nf=2 ad=0.2465 as=0.493 pd=2.28 ps=4.56
VD95 D95 0 DC 0.031 AC 1
X95 D95 G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 nf=2 ad=0.2755 as=0.551 pd=2.48 ps=4.96
VD99 D99 0 DC 0.031 AC 1
X99 D99 G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.998 l=0.15 nf=2 ad=0.290 as=0.579 pd=2.578 ps=5.156

* R1'S PFET
* pfet_01v8, 5 um fingers, gate at VSS, 30 mV across
VDDP VDD 0 {vdd}
VDP DP 0 DC {vdd - 0.03} AC 1
XP DP 0 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let r45 = -0.9/real(i(vd45))
let r55 = -1.1/real(i(vd55))
let r65 = -1.3/real(i(vd65))
let r75 = -1.5/real(i(vd75))
let r85 = -1.7/real(i(vd85))
let r95 = -1.9/real(i(vd95))
let r99 = -1.998/real(i(vd99))
let rp = -10/real(i(vdp))
echo "ron_w_045 = $&r45"
echo "ron_w_055 = $&r55"
echo "ron_w_065 = $&r65"
echo "ron_w_075 = $&r75"
echo "ron_w_085 = $&r85"
echo "ron_w_095 = $&r95"
echo "ron_w_0999 = $&r99"
echo "ronp_w_5 = $&rp"
.endc
.end
