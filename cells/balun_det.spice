.subckt balun_det VDD VSS INP INN NB VDB EN SWAP DP DN
* the crossbar sits on nodes at VSS, where an nfet has its whole gate drive (at VDB a pfet
* at 1.62 V measured 7.6 to 15 kohm.um); behind it each node feeds both followers of one
* detector through equal couplings, so a code's DC step reaches both gates alike and
* cancels in DN - DP; DN = (HPN + HNP)/2, DP = (HPP + HNN)/2 cancel the 2nd harmonic (R6)
* sizes in um (.option scale=1e-6)

* ENABLE
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NB to the mirror gates: only gate charge flows
XSNB NB EN NBE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNO NBE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS mirror bias, 2.5 uA into a diode; pulled to VDD when off
XMPB PBE NBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PBE PBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPO PBE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWAP DRIVE
* equal inverters; 50 fF holds each gate line at AC ground against the switches' Cgs (a
* line left to float put 0.14 % between the two states' path gains) and slows the edges
XIS1P SWB SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIS1N SWB SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIS2P SWT SWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIS2N SWT SWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCSB SWB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCST SWT VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* COUPLING
* 500 fF MIM, top plate first, bottom plate on the core side
XCAP XP INP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAN XN INN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 8 kohm into ~0.6 pF: 5 ns, on the coupling side: at YP, YN it would divide with R_on;
* each follower gate keeps its own bias behind CB or CQ
XRXP XP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRXN XN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=8

* CROSSBAR
* R_on ~200 ohm: omega*R_on*C 0.15 into the ~70 fF behind it (0.22 at ss_hot)
XSWA YP SWB XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWB YN SWB XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWC YN SWT XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWD YP SWT XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR P (DP's positive peak, DN's negative one)
* CB 500 fF into ~22 fF and CQ 350 fF into ~17 fF: 0.96 and 0.95; both 10 ns
XCBP ANP YP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XRNP ANP VDB VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCQP APP YP sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XRQP APP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28
* weak inversion at 2.5 uA: soft peak detectors. NMOS W/L = 25, W.L = 4 um2 (its
* mismatch under half the PMOS's); PMOS low-VT, bulk at source, so VSGp ~0.35 V puts
* DP, DN low in the comparator's range
XFNP VDD ANP HPP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XFPP DSP APP HNP HNP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* opens VDD - NMOS follower - filter - PMOS follower - VSS when off (1.5 uA a side)
XSDP DSP EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5 uA mirrors of NB, W.L = 8 um2
XINP HPP NBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPP HNP PBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level hold, 0.4 pF: 2.5 mV ripple a cycle at 2.5 uA
XHNP HPP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XHPP HNP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* DETECTOR N
XCBN ANN YN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XRNN ANN VDB VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCQN APN YN sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XRQN APN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28
XFNN VDD ANN HPN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XFPN DSN APN HNN HNN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDN DSN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN HPN NBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPN HNN PBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHNN HPN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XHPN HNN VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* FILTERS
* 56 kohm each into 0.25 pF and the comparator's input, ~15 ns: its kickback is gone
* 100 ns later, when the next decision comes
XRDN1 HPN DN VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN2 HNP DN VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDP1 HPP DP VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDP2 HNN DP VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCFN DN VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFP DP VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* WIRE LOADS
* estimated, dropped once drawn: inputs ~40 um from the core; DN, DP ~50 um to the
* comparator; MIM bottom plates to substrate, ~4 fF a 240 um2 plate
CwIP INP VSS 4f
CwIN INN VSS 4f
CbIP INP VSS 4f
CbIN INN VSS 4f
CbYP YP VSS 7f
CbYN YN VSS 7f
CwDP DP VSS 5f
CwDN DN VSS 5f
CwNB NBE VSS 3f
.ends balun_det
