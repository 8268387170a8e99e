.subckt mixer_load O VDD VSS
* bench fixture, not part of the IP: the quadrature mixer's load on one output, as the
* specification states it
* 1 pF MIM coupling, bottom plate on the gates' side
XCC O GM sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* gates biased at vdd/2 through 20 kohm
RB GM VB 20k
RB1 VDD VB 200k
RB2 VB VSS 200k
CB VB VSS 10p
* two 10 x 0.15 um switch gates; sources and drains at the mixer's DC level (VSS here)
XSW1 VSS GM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSW2 VSS GM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends mixer_load
