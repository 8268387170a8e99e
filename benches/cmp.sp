cmp: comparator sign, decision time and static current, driven by the detector pair (R7)
* FIXTURE
* that of det.sp; balun_cmp on DN (INP) and DP (INN) as in balun_top: Q = 1 when OUTN is larger
* one output 88 mV peak, the other 0.5 dB larger (93.2 mV)
* CMP_CLK from a kit buf_4 with 10 fF of wire, 50 ns high every 300 ns; Q into a kit buf_1
* TIMELINE
*   0.1 us    VDD valid (100 ns ramp)
*   0.2 us    DET_EN rises; case B, OUTP larger: clocks at 0.4, 0.7 us
*   0.8 us    case A, OUTN larger (1 ns edges); clocks at 1.0, 1.3, 1.6 us
*   1.7 us    case B again; clocks at 1.9, 2.2, 2.5 us
*   2.85 us   supply current to 2.95 us, CMP_CLK low since 2.55 us   -> cmp_static_ua
* PRINTED
*   cmp_sign         1 if Q is right 100 ns after every clock (0 in case B, 1 in case A)
*   cmp_decision_ns  CMP_CLK through vdd/2 to Q through vdd/2, first clock of A (Q rises) and
*                    of B (Q falls), the worse; ~2 mV in, the detectors' response to 0.5 dB
* static window from 300 ns after CMP_CLK falls: the kickback's ~22 fC flow back into VDD
* over ~100 ns (tau ~20 ns, tail node up 16 mV); 50-250 ns after the fall read -12 nA at tt
* kickback at tt: DN, DP up ~0.3 V as the tail turns on, down to -31 mV at reset; DN - DP back
* within ~1 uV 150 ns after CMP_CLK falls
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.param vdd=1.8
* a0: the smaller amplitude; r = 10^(0.5/20), 0.5 dB
.param fr=2.4e9 a0=0.088 r=1.059254

* SUPPLY AND BIAS
VSUP VDD 0 PWL(0 0 100n {vdd})
* 0 V ammeter in the comparator's supply
VIC VDD VDDC 0
* bias block, its RF input idle behind the 50 ohm source
RSRC RFIN 0 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
RG G 0 1G

* STIMULUS
* amplitudes of OUTP and OUTN: case B, A from 0.8 us, B from 1.7 us
VAP AP 0 PWL(0 {a0*r} 0.8u {a0*r} 0.801u {a0} 1.7u {a0} 1.701u {a0*r})
VAN AN 0 PWL(0 {a0} 0.8u {a0} 0.801u {a0*r} 1.7u {a0*r} 1.701u {a0})
BSP SP 0 V = 0.29 + v(ap)*sin(2*pi*{fr}*time)
BSN SN 0 V = 1.56 - v(an)*sin(2*pi*{fr}*time)
RSP SP OUTP 17
RSN SN OUTN 50

* DRIVERS
VENS ENS 0 PWL(0 0 0.2u 0 0.201u {vdd})
XBEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
* eight clocks, 0.4 to 2.5 us, then low
VCKS CKS 0 PWL(0 0 0.400u 0 0.401u {vdd} 0.450u {vdd} 0.451u 0
+ 0.700u 0 0.701u {vdd} 0.750u {vdd} 0.751u 0
+ 1.000u 0 1.001u {vdd} 1.050u {vdd} 1.051u 0
+ 1.300u 0 1.301u {vdd} 1.350u {vdd} 1.351u 0
+ 1.600u 0 1.601u {vdd} 1.650u {vdd} 1.651u 0
+ 1.900u 0 1.901u {vdd} 1.950u {vdd} 1.951u 0
+ 2.200u 0 2.201u {vdd} 2.250u {vdd} 2.251u 0
+ 2.500u 0 2.501u {vdd} 2.550u {vdd} 2.551u 0)
XBCK CKS 0 0 VDD VDD CK sky130_fd_sc_hd__buf_4
CWCK CK 0 10f
* the logic's input buffer on Q
XBQ Q 0 0 VDD VDD QB sky130_fd_sc_hd__buf_1

* DETECTORS AND COMPARATOR
XDET VDD 0 OUTP OUTN NB VDB EN 0 DP DN balun_det
XCMP VDDC 0 DN DP CK Q balun_cmp

.control
set num_threads=1
save v(dp) v(dn) v(ck) v(q) i(vic)
tran 10p 2.95u 0 10p
linearize
* MEASURES
* 10 ps grid: index k is t = k * 10 ps
let vh = vecmax(v(ck)) / 2
let q = v(q)
let ck = v(ck)
let k = vector(length(time))
* Q 100 ns after each clock rises: case B at 0.4, 0.7, 1.9, 2.2, 2.5 us; case A at 1.0, 1.3, 1.6 us
let qb = (q[50000] lt vh) * (q[80000] lt vh) * (q[200000] lt vh) * (q[230000] lt vh) * (q[260000] lt vh)
let qa = (q[110000] gt vh) * (q[140000] gt vh) * (q[170000] gt vh)
let cmp_sign = qb * qa
* crossing: first sample at or past vh; one that never comes reads as the end of the run
let last = length(time) - 1
* decision, case A: CMP_CLK and then Q rising through vh after 0.99 us
let m = (ck ge vh) * (time gt 0.99e-6)
let tck = time[vecmin(m * k + (1 - m) * last)]
let m = (q ge vh) * (time gt 0.99e-6)
let tq = time[vecmin(m * k + (1 - m) * last)]
let dec_a_ns = (tq - tck) * 1e9
* case B: CMP_CLK rising after 1.89 us, Q falling
let m = (ck ge vh) * (time gt 1.89e-6)
let tck = time[vecmin(m * k + (1 - m) * last)]
let m = (q le vh) * (time gt 1.89e-6)
let tq = time[vecmin(m * k + (1 - m) * last)]
let dec_b_ns = (tq - tck) * 1e9
let cmp_decision_ns = max(dec_a_ns, dec_b_ns)
* input difference at the first clock of each case (mean over 5 ns before it rises)
let d = v(dn) - v(dp)
let in_a_mv = mean(d[99500,99999]) * 1e3
let in_b_mv = mean(d[189500,189999]) * 1e3
* static current: CMP_CLK low, Q held, 2.85 to 2.95 us
let cmp_static_ua = mean(i(vic)[285000,294999]) * 1e6
echo "cmp_in_a_mv = $&in_a_mv"
echo "cmp_in_b_mv = $&in_b_mv"
echo "cmp_sign = $&cmp_sign"
echo "cmp_decision_a_ns = $&dec_a_ns"
echo "cmp_decision_b_ns = $&dec_b_ns"
echo "cmp_decision_ns = $&cmp_decision_ns"
echo "cmp_static_ua = $&cmp_static_ua"
.endc
.end
