det: the detector pair with its bias and the comparator's input as load; turn-on, settling, DC steps
* FIXTURE
* balun_bias for NB and VDB, its own start-up
* core outputs as sources of its output resistance, tt levels of the trim bench
* balun_cmp on DN and DP, its clock low until 2.9 us
* DET_EN, SWAP, CMP_CLK through kit buffers
* TIMELINE
*   0.1 us    VDD valid (100 ns ramp)
*   0.5 us    DET_EN rises                              -> det_turnon_ns
*   1.0 us    OUTN +1.5 dB, 1 ns edge                   -> det_settle_ns, rising
*   1.3 us    back to 88 mV                             -> det_settle_ns, falling
*   1.6 us    DC step of 8 codes down
*   1.9 us    and back                                  -> det_dcstep_uv
*   2.2 us    DET_EN falls; current over 2.4-2.5 us     -> det_off_ua
*   2.5 us    DET_EN rises; first CMP_CLK at 2.9 us
*   2.95 us   code 8;  CMP_CLK at 3.05 us               -> det_dec8_step
*   3.10 us   code 12; CMP_CLK at 3.20 us               -> det_dec4_step
*   3.25 us   code 14; CMP_CLK at 3.35 us               -> det_dec2_step
*   3.40 us   code 15; CMP_CLK at 3.50 us               -> det_dec1_step
*   3.55 us   code 16, SWAP rises; CMP_CLK at 3.75 us   -> det_swap_step
*   4.10 us   SWAP low; codes 15, 14, 12, 8, 300 ns each, settled references
* search as the logic runs it: M_BIT = 2, M_SWAP = 4 cycles of 20 MHz, balance at code 15.7
* a code moves DC and amplitude together, as the trim does: 0.65 of the ratio step on OUTN,
* 0.35 on OUTP (the core's split, 1/(1 + gm*R2) on the source side)
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.param vdd=1.8
.param fr=2.4e9 a0=0.088
* one code: ratio step (dB), DC of OUTN and OUTP a code down (V)
.param st=0.097 dcn1=2m dcp1=0.875m

* SUPPLY AND BIAS
VSUP VDD 0 PWL(0 0 100n {vdd})
* 0 V ammeter in the detectors' supply
VID VDD VDDD 0
* bias block, its RF input idle behind the 50 ohm source
RSRC RFIN 0 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
RG G 0 1G

* STIMULUS
* OUTN amplitude, DC steps
VAN AN 0 PWL(0 {a0} 1.0u {a0} 1.001u {a0*1.18850} 1.3u {a0*1.18850} 1.301u {a0})
VDN DCN 0 PWL(0 0 1.6u 0 1.601u 0.016 1.9u 0.016 1.901u 0)
VDP DCP 0 PWL(0 0 1.6u 0 1.601u -0.007 1.9u -0.007 1.901u 0)
* trim code (V = code), balance XB
VCD CODE 0 PWL(0 16 2.95u 16 2.951u 8 3.10u 8 3.101u 12 3.25u 12 3.251u 14 3.40u 14 3.401u 15
+ 3.55u 15 3.551u 16 4.10u 16 4.101u 15 4.40u 15 4.401u 14 4.70u 14 4.701u 12 5.00u 12 5.001u 8)
VXB XB 0 PWL(0 16 2.3u 16 2.4u 15.7)
BSP SP 0 V = 0.29 + v(dcp) - {dcp1}*(16 - v(code))
+ + {a0}*pow(10, -0.35*{st}*(v(code) - v(xb))/20)*sin(2*pi*{fr}*time)
BSN SN 0 V = 1.56 + v(dcn) + {dcn1}*(16 - v(code))
+ - v(an)*pow(10, 0.65*{st}*(v(code) - v(xb))/20)*sin(2*pi*{fr}*time)
RSP SP OUTP 17
RSN SN OUTN 50

* DRIVERS
VENS ENS 0 PWL(0 0 0.5u 0 0.501u {vdd} 2.2u {vdd} 2.201u 0 2.5u 0 2.501u {vdd})
XBEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
VSWS SWS 0 PWL(0 0 3.55u 0 3.551u {vdd} 4.10u {vdd} 4.101u 0)
XBSW SWS 0 0 VDD VDD SWAP sky130_fd_sc_hd__buf_1
CWSW SWAP 0 10f
VCKS CKS 0 PWL(0 0 2.9u 0 2.901u {vdd} 2.95u {vdd} 2.951u 0
+ 3.05u 0 3.051u {vdd} 3.10u {vdd} 3.101u 0
+ 3.20u 0 3.201u {vdd} 3.25u {vdd} 3.251u 0
+ 3.35u 0 3.351u {vdd} 3.40u {vdd} 3.401u 0
+ 3.50u 0 3.501u {vdd} 3.55u {vdd} 3.551u 0
+ 3.75u 0 3.751u {vdd} 3.80u {vdd} 3.801u 0)
XBCK CKS 0 0 VDD VDD CK sky130_fd_sc_hd__buf_4
CWCK CK 0 10f

* DETECTORS AND COMPARATOR
XDET VDDD 0 OUTP OUTN NB VDB EN SWAP DP DN balun_det
XCMP VDD 0 DN DP CK Q balun_cmp

.control
set num_threads=1
save v(dp) v(dn) v(en) v(ck) i(vid)
tran 0.1n 5.3u 0 10p
linearize
* MEASURES
* 0.1 ns grid: index k is t = k * 0.1 ns
let d = v(dn) - v(dp)
let vh = vecmax(v(en)) / 2
let ien = i(vid)
* DET_EN at 50 %
meas tran ten when v(en)=vh rise=1
let t_en = ten
let det_off_ua = mean(ien[24000,24990]) * 1e6
let det_on_ua = mean(ien[9000,9900]) * 1e6
let det_cm_v = mean((v(dn) + v(dp))[9000,9900]) / 2
* settled: equal amplitudes, after the rise, after the fall
let d0 = mean(d[9500,9990])
let d1 = mean(d[12500,12990])
let d2 = mean(d[15500,15990])
let tol = abs(d1 - d0) * 0.01
let det_gain = (d1 - d0) / (0.088 * 0.18850)
* turn-on: each output against its own settled level, within 1 % of the 1.5 dB change
* (DN - DP alone stays near zero while both rise from off)
let dn0 = mean(v(dn)[9500,9990])
let dp0 = mean(v(dp)[9500,9990])
let off0 = (((abs(v(dn) - dn0) gt tol) + (abs(v(dp) - dp0) gt tol)) gt 0) * (time gt t_en) * (time lt 0.99e-6)
let det_turnon_ns = (vecmax(off0 * time) - t_en) * 1e9
let off1 = (abs(d - d1) gt tol) * (time gt 1.0e-6) * (time lt 1.29e-6)
let rise_ns = (vecmax(off1 * time) - 1.0e-6) * 1e9
let off2 = (abs(d - d2) gt tol) * (time gt 1.3e-6) * (time lt 1.59e-6)
let fall_ns = (vecmax(off2 * time) - 1.3e-6) * 1e9
let det_settle_ns = max(rise_ns, fall_ns)
* DC steps: DN - DP 200 ns after each, against before (2 ns means)
let e1 = abs(mean(d[17990,18010]) - mean(d[15980,15999]))
let e2 = abs(mean(d[20990,21010]) - mean(d[18980,18999]))
let det_dcstep_uv = max(e1, e2) * 1e6
echo "det_on_ua = $&det_on_ua"
echo "det_off_ua = $&det_off_ua"
echo "det_cm_v = $&det_cm_v"
echo "det_gain = $&det_gain"
echo "det_turnon_ns = $&det_turnon_ns"
echo "det_settle_rise_ns = $&rise_ns"
echo "det_settle_fall_ns = $&fall_ns"
echo "det_settle_ns = $&det_settle_ns"
echo "det_dcstep_uv = $&det_dcstep_uv"
* settled states, last 50 ns (120 RF cycles)
let r16s = mean(d[40500,40999])
let r15 = mean(d[43500,43999])
let r14 = mean(d[46500,46999])
let r12 = mean(d[49500,49999])
let r8 = mean(d[52500,52999])
let step1 = (r15 - r8) / 7
* decision instants: CMP_CLK rising through vdd/2, clocks 2 to 6
* error: DN - DP there against the settled state, in codes of DN - DP (codes 15 to 8, over 7);
* the kickback of the decision before is in; all decisions fall at one RF phase (360
* cycles apart), det_ripple_uv/2 bounds another phase
let vc = vecmax(v(ck)) / 2
meas tran tc8 when v(ck)=vc rise=2
meas tran tc4 when v(ck)=vc rise=3
meas tran tc2 when v(ck)=vc rise=4
meas tran tc1 when v(ck)=vc rise=5
meas tran tcs when v(ck)=vc rise=6
let k8 = floor(tc8 / 1e-10)
let k4 = floor(tc4 / 1e-10)
let k2 = floor(tc2 / 1e-10)
let k1 = floor(tc1 / 1e-10)
let ks = floor(tcs / 1e-10)
let det_dec8_step = abs(d[k8] - r8) / abs(step1)
let det_dec4_step = abs(d[k4] - r12) / abs(step1)
let det_dec2_step = abs(d[k2] - r14) / abs(step1)
let det_dec1_step = abs(d[k1] - r15) / abs(step1)
let det_swap_step = abs(d[ks] - r16s) / abs(step1)
let det_dec_max = max(max(max(det_dec8_step, det_dec4_step), max(det_dec2_step, det_dec1_step)), det_swap_step)
let det_step1_uv = abs(step1) * 1e6
* ripple: DN - DP peak to peak, code 15 settled
let det_ripple_uv = (vecmax(d[43500,43999]) - vecmin(d[43500,43999])) * 1e6
echo "det_step1_uv = $&det_step1_uv"
echo "det_ripple_uv = $&det_ripple_uv"
echo "det_dec8_step = $&det_dec8_step"
echo "det_dec4_step = $&det_dec4_step"
echo "det_dec2_step = $&det_dec2_step"
echo "det_dec1_step = $&det_dec1_step"
echo "det_swap_step = $&det_swap_step"
echo "det_dec_max = $&det_dec_max"
.endc
.end
