.subckt balun_cmp VDD VSS INP INN CLK Q
* StrongARM latch with a PMOS input pair and a NOR set/reset latch; Q = 1 when INP > INN (in
* the IP INP = DN: OUTN larger); CLK high evaluates, CLK low pulls the StrongARM nodes to VSS
* while the latch holds Q; no static current (tail off in reset, the rest CMOS logic)
* PMOS pair: DN, DP sit near 0.35 V at tt (the lvt PMOS followers' VSG), out of an NMOS
* pair's reach at 1.62 V; pfet_01v8_lvt leaves an estimated 0.5 V of VSG above threshold at
* 1.62 V where pfet_01v8 (|Vth| ~1.0 V) would leave almost none
* PMOS StrongARM nodes reset low and the output that rises wins: the NOR latch (idle-low
* inputs), the dual of the NAND form
* sizes in um (.option scale=1e-6); 21 MOSFETs

* STRONGARM
* clock inverter: CKB low = evaluate
XI1P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail switch: short L, wide enough that the pair, not the tail, sets the current (~60 uA
* peak at tt, 1 mV decision)
XMT T CKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: offset sets the area, W.L = 32 um2 (detcmp's mismatch run refers it to the
* amplitude through the detector gain); its gate capacitance adds to the detectors' 0.25 pF
* filter caps, which take the kickback
XM1 P1 INP T VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 P2 INN T VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cross-coupled latch: small, minimum L for speed; its mismatch is only partly divided by
* the pair's gain: ~6 mV sigma at the pins (detcmp), over budget until the swap-and-average (R12)
XM3 XA XB P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 XB XA P2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 XA XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: pull all four internal nodes to VSS while CLK is low (no memory)
XR1 XA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 XB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 P1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 P2 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SET/RESET LATCH
* NOR: XB high (INP larger) sets Q, XA high resets it; Q = NOR(XA, QB),
* QB = NOR(XB, Q); equal gates, so XA and XB see equal loads
XL1A QA XA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1B Q QB QA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1C Q XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL1D Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL2A QC XB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2B QB Q QC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2C QB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL2D QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
* estimated, dropped once drawn
CWA XA VSS 2f
CWB XB VSS 2f
CWQ Q VSS 2f
.ends balun_cmp
