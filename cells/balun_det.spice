* balun_det: matched pair of peak-to-peak source-follower envelope detectors with RC filters.
*
* Each output of the core (INP = OUTP, INN = OUTN) is AC-coupled onto two nodes: AN, biased
* at VDB, drives an NMOS follower whose source HP rises with the positive peaks; AP, biased
* at VSS, drives a PMOS follower whose source HN falls with the negative peaks. The followers
* run in weak inversion (W/L = 40 at 2.5 uA), so each holds a level set by the mean of its
* exponential current over the cycle: a soft peak detector whose gain rises with amplitude.
* The RC filter averages each positive-peak level with the other output's negative-peak level:
*     DN = (HP_n + HN_p)/2,  DP = (HP_p + HN_n)/2,  so  DN - DP = k*(a_n - a_p)
* (a = amplitude; k = 0.42 at 88 mV, tt, from benches/det.sp). DN - DP is a peak-to-peak
* difference: the 2nd harmonic of the shared current moves the two halves of one output in
* opposite directions, so it cancels to first order. With no tone HP = VDB - VGSn equals
* HN = VSGp (balun_bias makes VDB from a replica of both followers), so DP and DN sit at
* ~0.35 V at tt, low in the PMOS comparator's input range, and little current flows between
* the halves through the filter resistors.
* Coupling 250 fF into ~40 fF at each A node: 88 % of the swing reaches the followers and the
* output sees ~35 fF per node in series. The bias resistors (100 kohm into ~290 fF, 29 ns)
* pass 2.4 GHz and take out the DC step that a code change puts on the outputs (R11); the
* filters (100 kohm || 100 kohm into 0.25 pF plus the comparator's input, ~25 ns) remove the
* ripple. Figures at tt (benches/det.sp, schematic): 17 uA on, 0.25 uA off, each output
* settled 161 ns after DET_EN rises from off, DN - DP 73 ns after a 1.5 dB step, DC step
* residual 2 uV at 200 ns.
* EN high: on. EN low: the mirror gates are pulled off and the PMOS followers' drains opened;
* the coupling caps, followers and filters stay and load the outputs the same way.
* Ports: VDD VSS INP INN NB VDB EN SWAP DP DN (SWAP not wired yet); NB is the 10 uA diode of balun_bias (nfet w=2 l=1).
* Sizes in um (.option scale=1e-6).
.subckt balun_det VDD VSS INP INN NB VDB EN SWAP DP DN

* ---- enable: NBE follows NB when EN is high and is pulled to VSS when EN is low ----
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pass switch NB -> NBE: only gate charge flows, so a small device does
XSNB NB EN NBE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNO NBE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local PMOS bias for the pull-ups: sink 2.5 uA into a PMOS diode; PBE pulled to VDD when off
XMPB PBE NBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PBE PBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPO PBE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- detector on INP (OUTP) ----
* coupling: 250 fF MIM each (11 x 11 um), bottom plate on the core side; the A node's ~40 fF
* (follower gate, resistor ends) keeps 88 % of the swing; the output sees ~2 x 35 fF in series
XCNP ANP INP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPP APP INP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* DC bias of the coupled nodes: 100 kohm (w=0.35 l=100), 29 ns with the node's ~290 fF
XRNP ANP VDB VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPP APP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
* followers: W/L = 40 puts 2.5 uA in weak inversion (k = 0.42, against 0.26 with
* W/L = 2.7 and the same coupling, by-hand runs at tt);
* W.L = 6.4 um2 is what the A node's 40 fF allows: sigma(VT) ~1.3 mV for the nfet, but
* ~4 mV for the pfet_01v8_lvt (its mismatch coefficient is about three times the nfet's),
* and the pair's offset misses its 1.5 mV budget (benches/detcmp.sp); the PMOS is the
* low-VT device, bulk at its source, so that VSGp (~0.35 V) keeps DP, DN in the comparator's
* range
XFNP VDD ANP HPP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFPP DSP APP HNP HNP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* drain switches of the PMOS followers: off, they break the path VDD - NMOS follower - filter
* resistors - PMOS follower - VSS (1.5 uA each side without them); on, they drop < 1 mV
XSDP DSP EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower currents: 2.5 uA mirrors of NB, W.L = 8 um2 so current mismatch moves VGS < 0.5 mV
XINP HPP NBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPP HNP PBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level hold: 0.2 pF MIM (10 x 10): 5 mV ripple per 2.4 GHz cycle at 2.5 uA
XHNP HPP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XHPP HNP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- detector on INN (OUTN), the same ----
XCNN ANN INN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPN APN INN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRNN ANN VDB VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPN APN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XFNN VDD ANN HPN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFPN DSN APN HNN HNN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDN DSN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN HPN NBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPN HNN PBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHNN HPN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XHPN HNN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- RC filters: positive peak of one side averaged with the negative peak of the other ----
* 100 kohm each (w=0.35 l=100), 0.25 pF MIM (11 x 11): 25 ns; the comparator's input adds to
* CF, and its kickback is gone well before the next decision (300 ns later)
XRDN1 HPN DN VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDN2 HNP DN VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDP1 HPP DP VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDP2 HNN DP VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCFN DN VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFP DP VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ---- estimated wire loads (dropped once drawn) ----
* inputs: ~40 um from the core's outputs each; DN, DP ~50 um to the comparator
CwIP INP VSS 4f
CwIN INN VSS 4f
CwDP DP VSS 5f
CwDN DN VSS 5f
CwNB NBE VSS 3f
.ends balun_det
