detcmp: offsets of the detector pair and the comparator, one mismatch sample a run (R4)
* FIXTURE
* that of det.sp; both amplitudes from one source A, equal but for the bench's steps
* balun_cmp on DN (INP) and DP (INN), as in balun_top; CMP_CLK every 200 ns in a search
* TIMELINE
*   0.1 us    VDD valid; DET_EN rises; A = 60 mV        DN - DP over 0.50-0.55 us
*   0.55 us   OUTN +1 mV                                over 0.65-0.70 us -> det_gain_60
*   0.70 us   A = 88 mV                                 over 0.80-0.85 us
*   0.85 us   OUTN +1 mV                                over 0.95-1.00 us -> det_gain
*   1.1 us    search A of the amplitude difference X where Q flips: 10 clocks to 2.9 us,
*             steps of 64 mV down to 0.125 mV, down on Q = 1, range +-128 mV;
*             X and DN - DP over 3.10-3.20 us, 150 ns after the last kickback
*   3.20 us   SWAP rises; A = 60 mV                     over 3.45-3.50 us
*   3.50 us   OUTN +1 mV                                over 3.60-3.65 us -> det_gain_60_b
*   3.65 us   A = 88 mV                                 over 3.75-3.80 us
*   3.80 us   OUTN +1 mV                                over 3.90-3.95 us -> det_gain_b
*   4.1 us    search B, Q inverted as the logic does; X2 and DN - DP over 6.10-6.20 us
* first window 400 ns after DET_EN: with mismatch DN - DP settles with a ~50 ns tail (seed 1:
* 0.55 mV off 200 ns after DET_EN, ~10 uV at 400 ns); windows of 120 RF cycles
* SIGNS
* each offset is the input that gives the same reading, through its state's signed gain
* (det_gain_b < 0), so that it is the shift of the balance its search finds:
*   pair        (DN - DP)/gain at equal amplitudes: +1 mV reads as OUTN 1 mV larger
*   comparator  cmp_offset = -(DN - DP) at the flip (Q = 1 when DN - DP + cmp_offset > 0),
*               cmp_offset/gain referred to the RF amplitude
*   chain       -X (-X2) at the flip
* PRINTED
*   *_raw_mv, cmp_offset_mv      search A alone
*   *_b_mv                       search B alone
*   det_offset_mv, det_offset_60_mv, cmp_offset_amp_mv, detcmp_offset_mv
*                                residual after the swap-and-average, mean of A and B
*   detcmp_residual_mv           -(X_A + X_B)/2, the residual row's name for detcmp_offset_mv
*   detcmp_sum_mv                det_offset_mv + cmp_offset_amp_mv
*   detcmp_in_range              1 if both searches ended inside their range
* residual without mismatch: ~-0.8 mV at tt, both states alike; the pair's load (~4 kohm and
* 67 fF an output, swap_ac) through the fixture's 17 and 50 ohm makes OUTN smaller at its
* pin; the calibration measures at the pins, so this is the fixture's, not the chain's
* the comparator alone decides at random within ~0.2 mV of its threshold: the last steps
* and cmp_offset_mv are good to ~0.1-0.2 mV
* 20 ps steps: on two seeds at tt against 10 ps, offsets within 0.01 mV, searches within
* one 0.125 mV step
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.param vdd=1.8
.param fr=2.4e9 alo=0.060 ahi=0.088
* search: first clock t1 (t2 for B), period tper, nbit clocks, first move xs/2
.param t1=1.1u t2=4.1u tper=200n nbit=10 xs=128m

* SUPPLY AND BIAS
VSUP VDD 0 PWL(0 0 100n {vdd})
* bias block, its RF input idle behind the 50 ohm source
RSRC RFIN 0 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
RG G 0 1G

* STIMULUS
* common amplitude A, OUTN's step DA
VA A 0 PWL(0 {alo} 0.7u {alo} 0.701u {ahi} 3.2u {ahi} 3.201u {alo} 3.65u {alo} 3.651u {ahi})
VDA DA 0 PWL(0 0 0.55u 0 0.551u 1m 0.7u 1m 0.701u 0 0.85u 0 0.851u 1m 1.0u 1m 1.001u 0
+ 3.5u 0 3.501u 1m 3.65u 1m 3.651u 0 3.8u 0 3.801u 1m 3.95u 1m 3.951u 0)
* amplitude difference: X in search A, X2 in B
VSEL SEL 0 PWL(0 0 3.2u 0 3.201u 1)
BSP SP 0 V = 0.29 + (v(a) - (v(x)*(1 - v(sel)) + v(x2)*v(sel))/2)*sin(2*pi*{fr}*time)
BSN SN 0 V = 1.56 - (v(a) + v(da) + (v(x)*(1 - v(sel)) + v(x2)*v(sel))/2)*sin(2*pi*{fr}*time)
RSP SP OUTP 17
RSN SN OUTN 50

* SEARCHES
* a 10 ns window W after each clock falls moves X (1 F, 1 V per A.s) by xs/2^(k+1) after
* clock k, down if Q = 1; X holds after nbit clocks
VW W 0 PULSE(0 1 {t1+60n} 1n 1n 9n {tper})
BX 0 X I = v(w) * (time < {t1 + nbit*tper}) * {xs} * pow(0.5, floor((time - {t1})/{tper}) + 1)
+ * (v(q) > {vdd/2} ? -1 : 1) / 10n
CX X 0 1
RX X 0 1T
* search B: from t2, sense inverted
BX2 0 X2 I = v(w) * (time > {t2}) * (time < {t2 + nbit*tper}) * {xs}
+ * pow(0.5, floor((time - {t2})/{tper}) + 1) * (v(q) > {vdd/2} ? 1 : -1) / 10n
CX2 X2 0 1
RX2 X2 0 1T

* DRIVERS
VENS ENS 0 PWL(0 0 0.1u 0 0.101u {vdd})
XBEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
VSWS SWS 0 PWL(0 0 3.2u 0 3.201u {vdd})
XBSW SWS 0 0 VDD VDD SWAP sky130_fd_sc_hd__buf_1
CWSW SWAP 0 10f
* ten clocks a search, t1 + k*tper
VCKS CKS 0 PWL(0 0 1.099u 0 1.100u {vdd} 1.149u {vdd} 1.150u 0
+ 1.299u 0 1.300u {vdd} 1.349u {vdd} 1.350u 0
+ 1.499u 0 1.500u {vdd} 1.549u {vdd} 1.550u 0
+ 1.699u 0 1.700u {vdd} 1.749u {vdd} 1.750u 0
+ 1.899u 0 1.900u {vdd} 1.949u {vdd} 1.950u 0
+ 2.099u 0 2.100u {vdd} 2.149u {vdd} 2.150u 0
+ 2.299u 0 2.300u {vdd} 2.349u {vdd} 2.350u 0
+ 2.499u 0 2.500u {vdd} 2.549u {vdd} 2.550u 0
+ 2.699u 0 2.700u {vdd} 2.749u {vdd} 2.750u 0
+ 2.899u 0 2.900u {vdd} 2.949u {vdd} 2.950u 0
+ 4.099u 0 4.100u {vdd} 4.149u {vdd} 4.150u 0
+ 4.299u 0 4.300u {vdd} 4.349u {vdd} 4.350u 0
+ 4.499u 0 4.500u {vdd} 4.549u {vdd} 4.550u 0
+ 4.699u 0 4.700u {vdd} 4.749u {vdd} 4.750u 0
+ 4.899u 0 4.900u {vdd} 4.949u {vdd} 4.950u 0
+ 5.099u 0 5.100u {vdd} 5.149u {vdd} 5.150u 0
+ 5.299u 0 5.300u {vdd} 5.349u {vdd} 5.350u 0
+ 5.499u 0 5.500u {vdd} 5.549u {vdd} 5.550u 0
+ 5.699u 0 5.700u {vdd} 5.749u {vdd} 5.750u 0
+ 5.899u 0 5.900u {vdd} 5.949u {vdd} 5.950u 0)
XBCK CKS 0 0 VDD VDD CK sky130_fd_sc_hd__buf_4
CWCK CK 0 10f
* logic's input buffer on Q
XBQ Q 0 0 VDD VDD QB sky130_fd_sc_hd__buf_1

* DETECTORS AND COMPARATOR
XDET VDD 0 OUTP OUTN NB VDB EN SWAP DP DN balun_det
XCMP VDD 0 DN DP CK Q balun_cmp

.control
set num_threads=1
save v(dp) v(dn) v(x) v(x2) v(q) v(ck)
tran 0.1n 6.2u 0 20p
linearize
* MEASURES
* 0.1 ns grid: index k is t = k * 0.1 ns
let d = v(dn) - v(dp)
* search A, SWAP low
let d60 = mean(d[5000,5499])
let d61 = mean(d[6500,6999])
let d88 = mean(d[8000,8499])
let d89 = mean(d[9500,9999])
let det_gain_60 = (d61 - d60) / 1e-3
let det_gain = (d89 - d88) / 1e-3
let det_offset_60_raw_mv = d60 / det_gain_60 * 1e3
let det_offset_raw_mv = d88 / det_gain * 1e3
* its end, CMP_CLK low since 2.95 us
let xf = mean(v(x)[31000,31999])
let df = mean(d[31000,31999])
let cmp_offset_mv = -df * 1e3
let detcmp_offset_raw_mv = -xf * 1e3
let cmp_offset_amp_raw_mv = cmp_offset_mv / det_gain
* search B, SWAP high
let d60b = mean(d[34500,34999])
let d61b = mean(d[36000,36499])
let d88b = mean(d[37500,37999])
let d89b = mean(d[39000,39499])
let det_gain_60_b = (d61b - d60b) / 1e-3
let det_gain_b = (d89b - d88b) / 1e-3
let det_offset_60_b_mv = d60b / det_gain_60_b * 1e3
let det_offset_b_mv = d88b / det_gain_b * 1e3
* its end, CMP_CLK low since 5.95 us
let xfb = mean(v(x2)[61000,61999])
let dfb = mean(d[61000,61999])
let cmp_offset_b_mv = -dfb * 1e3
let detcmp_offset_b_mv = -xfb * 1e3
let cmp_offset_amp_b_mv = cmp_offset_b_mv / det_gain_b
let detcmp_in_range = (abs(xf) lt 0.1275) * (abs(xfb) lt 0.1275)
* residuals after the swap-and-average
let det_offset_mv = (det_offset_raw_mv + det_offset_b_mv) / 2
let det_offset_60_mv = (det_offset_60_raw_mv + det_offset_60_b_mv) / 2
let cmp_offset_amp_mv = (cmp_offset_amp_raw_mv + cmp_offset_amp_b_mv) / 2
let detcmp_offset_mv = (detcmp_offset_raw_mv + detcmp_offset_b_mv) / 2
let detcmp_residual_mv = detcmp_offset_mv
let detcmp_sum_mv = det_offset_mv + cmp_offset_amp_mv
echo "det_gain_60 = $&det_gain_60"
echo "det_gain = $&det_gain"
echo "det_gain_60_b = $&det_gain_60_b"
echo "det_gain_b = $&det_gain_b"
echo "det_offset_60_raw_mv = $&det_offset_60_raw_mv"
echo "det_offset_raw_mv = $&det_offset_raw_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_offset_amp_raw_mv = $&cmp_offset_amp_raw_mv"
echo "detcmp_offset_raw_mv = $&detcmp_offset_raw_mv"
echo "det_offset_60_b_mv = $&det_offset_60_b_mv"
echo "det_offset_b_mv = $&det_offset_b_mv"
echo "cmp_offset_b_mv = $&cmp_offset_b_mv"
echo "cmp_offset_amp_b_mv = $&cmp_offset_amp_b_mv"
echo "detcmp_offset_b_mv = $&detcmp_offset_b_mv"
echo "det_offset_60_mv = $&det_offset_60_mv"
echo "det_offset_mv = $&det_offset_mv"
echo "cmp_offset_amp_mv = $&cmp_offset_amp_mv"
echo "detcmp_offset_mv = $&detcmp_offset_mv"
echo "detcmp_residual_mv = $&detcmp_residual_mv"
echo "detcmp_sum_mv = $&detcmp_sum_mv"
echo "detcmp_in_range = $&detcmp_in_range"
.endc
.end
