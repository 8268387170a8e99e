* Bench fixture: the quadrature mixer's load on one balun output, as the specification states
* it: two 10 x 0.15 um nfet_01v8 switch gates, AC-coupled through a 1 pF MIM capacitor
* (bottom plate on the gates' side) and biased at vdd/2 through 20 kohm; the switches' source
* and drain sit at the mixer's DC level (VSS here). Not part of the IP.
.subckt mixer_load O VDD VSS
XCC O GM sky130_fd_pr__cap_mim_m3_1 w=22 l=22
RB GM VB 20k
RB1 VDD VB 200k
RB2 VB VSS 200k
CB VB VSS 10p
XSW1 VSS GM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSW2 VSS GM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends mixer_load
