model_det: the detector pair's offset, gains and law at equal amplitudes, both SWAP states (model/bench.py)
* FIXTURE
* that of detcmp.sp without the search: balun_bias for NB and VDB, balun_cmp on DN (INP) and
* DP (INN) as their load, its clock low; both outputs driven from 0 ohm at the core's DC
* levels (vpdc, vndc: model/bench.py sets them from the operating point), so that what is read
* is the pair's own and not the sources'
* TIMELINE (windows of 120 RF cycles, each >= 100 ns after the step before it)
*   0.1 us    VDD valid; DET_EN rises; A = 88 mV       w1 0.50-0.55
*   0.55 us   OUTN +1 mV                                w2 0.65-0.70
*   0.70 us   OUTP +1 mV instead                        w3 0.80-0.85
*   0.85 us   A = 60 mV                                 w4 1.10-1.15
*   1.15 us   OUTN +1 mV                                w5 1.25-1.30
*   1.30 us   SWAP rises; A = 88 mV                     w6 1.55-1.60
*   1.60 us   OUTN +1 mV                                w7 1.70-1.75
*   1.75 us   OUTP +1 mV instead                        w8 1.85-1.90
* PRINTED
*   det_wK = mean of DN - DP over window K, in V
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.param vdd=1.8
.param fr=2.4e9 alo=0.060 ahi=0.088
.param vpdc=0.29 vndc=1.56

* SUPPLY AND BIAS
VSUP VDD 0 PWL(0 0 100n {vdd})
* bias block, its RF input idle behind the 50 ohm source
RSRC RFIN 0 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
RG G 0 1G

* STIMULUS
* common amplitude A; OUTN's step SN1, OUTP's SP1
VA A 0 PWL(0 {ahi} 0.85u {ahi} 0.851u {alo} 1.3u {alo} 1.301u {ahi})
VSN1 SN1 0 PWL(0 0 0.55u 0 0.551u 1m 0.7u 1m 0.701u 0 1.15u 0 1.151u 1m 1.3u 1m 1.301u 0
+ 1.6u 0 1.601u 1m 1.75u 1m 1.751u 0)
VSP1 SP1 0 PWL(0 0 0.7u 0 0.701u 1m 0.85u 1m 0.851u 0 1.75u 0 1.751u 1m)
BSP OUTP 0 V = {vpdc} + (v(a) + v(sp1))*sin(2*pi*{fr}*time)
BSN OUTN 0 V = {vndc} - (v(a) + v(sn1))*sin(2*pi*{fr}*time)

* DRIVERS
VENS ENS 0 PWL(0 0 0.1u 0 0.101u {vdd})
XBEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
VSWS SWS 0 PWL(0 0 1.3u 0 1.301u {vdd})
XBSW SWS 0 0 VDD VDD SWAP sky130_fd_sc_hd__buf_1
CWSW SWAP 0 10f
VCK CK 0 0
XBQ Q 0 0 VDD VDD QB sky130_fd_sc_hd__buf_1

* DETECTORS AND COMPARATOR
XDET VDD 0 OUTP OUTN NB VDB EN SWAP DP DN balun_det
XCMP VDD 0 DN DP CK Q balun_cmp

.control
set num_threads=1
save v(dp) v(dn)
tran 0.1n 1.9u 0 20p
linearize
* 0.1 ns grid: index k is t = k * 0.1 ns
let d = v(dn) - v(dp)
let det_w1 = mean(d[5000,5499])
let det_w2 = mean(d[6500,6999])
let det_w3 = mean(d[8000,8499])
let det_w4 = mean(d[11000,11499])
let det_w5 = mean(d[12500,12999])
let det_w6 = mean(d[15500,15999])
let det_w7 = mean(d[17000,17499])
let det_w8 = mean(d[18500,18999])
echo "det_w1 = $&det_w1"
echo "det_w2 = $&det_w2"
echo "det_w3 = $&det_w3"
echo "det_w4 = $&det_w4"
echo "det_w5 = $&det_w5"
echo "det_w6 = $&det_w6"
echo "det_w7 = $&det_w7"
echo "det_w8 = $&det_w8"
.endc
.end
