.subckt balun_bias VDD VSS RFIN G NB VDB
* constant-gm reference with start-up, PMOS mirrors into a diode replica of M1 (one 5 um
* finger, source load 22 x R2 at the reset code) that sets VG; R_G and C_IN the bias tee
* REFERENCE
* constant gm, I_REF = 20 uA at tt
* MN1 diode, MN2 = 4 x MN1 with RS in its source: I_REF*RS = VGS1 - VGS2 (moderate inversion,
* gm/ID ~15 at 2 uA/um, L = 1 for matching and output resistance)
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMN2A PG NG NS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMN2B PG NG NS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMN2C PG NG NS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMN2D PG NG NS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* RS: res_high_po like the core's loads, so gm*R of the reference tracks the resistor corner
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=8.9
* PMOS mirror, 6.25 um fingers, L = 0.5: 0.8 uA/um at |VGS| ~1.05 V (gm/ID ~14), so the
* outputs keep saturation down to |VDS| ~0.15 V at 1.62 V
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
XMP2 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
* START-UP
* X held up by a weak always-on pfet while NG is low; XMSI then pulls PG down and the
* mirrors conduct; once NG is up, XMSN (2 uA/um at NG) holds X at VSS
XMSP X VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN X NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSI PG X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* REPLICA OF M1
* sets VG
* mirror 10.6 : 1 from I_REF -> 5.0 mA / 22 in the replica, less M1's channel-length gain
XMPR VG PG VDD VDD sky130_fd_pr__pfet_01v8 w=264.2 l=0.5 nf=43 ad=76.6 as=76.6 pd=553.3
+ ps=553.3
* replica: one finger of M1 (w=5 l=0.15), diode-connected
XMR VG VG SR VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* its source load: 22 x R2 at the reset code, built as R2M is (unit strips and a switch at the
* trim's share), so VG tracks the core over the resistor corner and R_on
* ---- begin typed out
* typed out by scripts/trim_widths.py --part replica: W_U = 0.35 um, unit strip 2.959 um (3907 ohm), switch share 0.12
* source load: 4 unit strips and a switch, 1110 ohm
XRR_1 SR SW VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRR_2 SR SW VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRR_3 SR SW VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XRR_4 SR SW VSS sky130_fd_pr__res_high_po w=0.35 l=2.959
XMRS SW VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.065 l=0.15 nf=7 ad=1.005 as=1.005 pd=9.251 ps=9.251
* ---- end typed out
* BIAS TEE
* R_G 5 kohm: its noise at G is 50/5k = 1 % of the 50 ohm source's (limit 2 %); with C_IN
* the time constant is ~28 ns (~36 ns at ss, res and cap high), 1 % in ~0.17 us
XRG VG G VSS sky130_fd_pr__res_high_po w=1 l=14.2
* C_IN 5.5 pF (three 30 x 30 um MIM, 2 fF/um2): the divider with the gate's ~0.11 pF at
* 2.4 GHz costs ~0.2 dB (0.3 dB allowed, cap low corner included)
* top plate (c0) on G, bottom plate (c1, met3) on RFIN, the 50 ohm side
XCIN1 G RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCIN2 G RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCIN3 G RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* NB
* 10 uA into a diode nfet w=2 l=1; the detectors mirror it
XMPNB NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 nf=2 ad=3.63 as=3.63 pd=26.16 ps=26.16
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VDB
* replica of the detectors' two followers, so that their peak levels meet: 20 uA into an nfet
* diode on a pfet_01v8_lvt diode (bulk at source), each eight times its follower (nfet w=10,
* pfet w=16, l=0.4) at eight times its 2.5 uA; one density, so VDB = VGSn + VSGp
* with no tone the NMOS follower's source (VDB - VGSn) sits 16 mV below the PMOS follower's
* (VSGp) at tt, 7.5 mV of it the follower's larger VDS; VDB ~0.98 V, ~4 kohm at tt
* 20 uA, not 5: at 5 uA into 0.8 pF VDB was still slewing 0.9 us after VDD at ss_cold
XMPDB VDB PG VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
XMDN VDB VDB XDR VSS sky130_fd_pr__nfet_01v8 w=80 l=0.4 nf=8 ad=11.6 as=14.5 pd=84.64
+ ps=105.8
XMDP VSS VSS XDR XDR sky130_fd_pr__pfet_01v8_lvt w=128 l=0.4 nf=8 ad=18.56 as=23.2 pd=132.64
+ ps=165.8
* decoupling: 0.2 pF MIM; the 100 kohm bias resistors of balun_det isolate VDB from the
* couplings, so a small cap serves
XCDB VDB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* WIRE LOADS
* estimated, dropped once drawn
* RFIN: ~100 um of met3 route plus the met3 bottom plates' area (2700 um2) to substrate
CwRF RFIN VSS 40f
* VG: ~50 um route from the replica to R_G
CwVG VG VSS 5f
.ends balun_bias
