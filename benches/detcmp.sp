detcmp: offsets of the detector pair and the comparator, one mismatch sample a run (R4)
* The fixture of benches/det.sp (balun_bias for NB and VDB; OUTP ~17 ohm at 0.29 V, OUTN
* 50 ohm at 1.56 V, antiphase 2.4 GHz), both amplitudes from one source A, so that they are
* equal but for the bench's own steps; balun_cmp on DN (INP) and DP (INN) as in balun_top.
* CMP_CLK as the logic makes it (kit buf_4, 10 fF, high 50 ns), every 200 ns in the search.
*   0.1 us    VDD valid; DET_EN rises; A = 60 mV          DN - DP over 0.50-0.55 us
*   0.55 us   OUTN +1 mV                                  over 0.65-0.70 us -> det_gain_60
*   0.70 us   A = 88 mV, OUTN +0 mV                       over 0.80-0.85 us
*   0.85 us   OUTN +1 mV                                  over 0.95-1.00 us -> det_gain
*   1.00 us   OUTN +0 mV; from 1.1 us a search of the amplitude difference X (OUTN larger by
*             X/2, OUTP smaller by X/2) at which Q flips: 10 clocks, 1.1 to 2.9 us, X
*             moving after each by 64, 32, ... 0.125 mV, down when Q = 1 and up when Q = 0,
*             10 ns after CMP_CLK falls (range +-128 mV); then CMP_CLK stays low, and
*             DN - DP at the final X is taken over 3.10-3.20 us, 150 ns after the last
*             kickback
*   3.20 us   SWAP rises (kit buf_1); A = 60 mV              DN - DP over 3.45-3.50 us
*   3.50 us   OUTN +1 mV                                  over 3.60-3.65 us -> det_gain_60_b
*   3.65 us   A = 88 mV, OUTN +0 mV                       over 3.75-3.80 us
*   3.80 us   OUTN +1 mV                                  over 3.90-3.95 us -> det_gain_b
*   3.95 us   OUTN +0 mV; from 4.1 us the search again as the logic runs search B: X2
*             moves down when Q = 0 and up when Q = 1 (Q inverted); X2 and DN - DP at the
*             end over 6.10-6.20 us
* The first window opens 400 ns after DET_EN: with mismatch, DN - DP settles with a tail of
* ~50 ns per factor of e (seed 1, by hand: 0.55 mV off its final value 200 ns after DET_EN,
* ~10 uV at 400 ns); det.sp's turn-on figure is that of the matched pair. Windows are whole
* 2.4 GHz cycles (50 ns, 120 cycles).
* Offsets are signed as inputs that would give the same reading, each through its own
* state's signed gain (det_gain_b < 0: with SWAP high DN - DP falls as OUTN grows), so that
* each is the shift of the balance that its search finds:
*   pair        (DN - DP)/gain with equal amplitudes, 88 mV (and 60 mV): +1 mV reads like
*               OUTN 1 mV larger than OUTP
*   comparator  cmp_offset = -(DN - DP) where Q flips, in mV at its input (Q = 1 when
*               DN - DP + cmp_offset > 0); referred to the RF amplitude, cmp_offset/gain
*   chain       -X (or -X2) at the flip: the search sees OUTN larger by this much
* Search B inverts Q as the logic does, so the calibrated code, the mean of the two
* searches, keeps half the sum of the two states' offsets: what the swap leaves. Printed:
*   det_offset_raw_mv, det_offset_60_raw_mv, cmp_offset_amp_raw_mv, detcmp_offset_raw_mv,
*                     cmp_offset_mv: search A alone (SWAP low)
*   det_offset_b_mv, det_offset_60_b_mv, cmp_offset_b_mv, cmp_offset_amp_b_mv,
*                     detcmp_offset_b_mv: search B alone (SWAP high)
*   det_offset_mv, det_offset_60_mv, cmp_offset_amp_mv, detcmp_offset_mv: the residual
*                     after the swap-and-average, the mean of A and B
*   detcmp_residual_mv  -(X_A + X_B)/2, the chain's residual as the calibrated code sees it:
*                     the value of detcmp_offset_mv, under the residual budget's own name
*   detcmp_sum_mv     det_offset_mv + cmp_offset_amp_mv, the residual from the parts
*   detcmp_in_range   1 if both searches ended inside their range (else the offsets from
*                     the searches are not at a flip)
* Without mismatch the residual reads about -0.8 mV at tt in both states alike: the pair's
* own load (~4 kohm and 67 fF an output, swap_ac) through the fixture's unequal source
* resistances, 17 and 50 ohm, makes OUTN smaller at its pin. The calibration measures at
* the pins, where the mixer is, so this is the fixture's, not an error of the chain.
* With the default tolerances the comparator alone, from ideal sources, decides at random
* within ~0.2 mV of its threshold, so the search's last steps and cmp_offset_mv are good to
* ~0.1-0.2 mV. Steps of 20 ps: on two seeds at tt against 10 ps, the pair's offsets agreed
* within 0.01 mV and the searches within one 0.125 mV step.
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.param vdd=1.8
.param fr=2.4e9 alo=0.060 ahi=0.088
* search: first clock t1 (t2 for search B), period tper, nbit clocks, X moves by xs/2
* after the first
.param t1=1.1u t2=4.1u tper=200n nbit=10 xs=128m

VSUP VDD 0 PWL(0 0 100n {vdd})
* bias block, its RF input idle behind the 50 ohm source
RSRC RFIN 0 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
RG G 0 1G

* the common amplitude A, OUTN's own step DA (V), 1 ns edges
VA A 0 PWL(0 {alo} 0.7u {alo} 0.701u {ahi} 3.2u {ahi} 3.201u {alo} 3.65u {alo} 3.651u {ahi})
VDA DA 0 PWL(0 0 0.55u 0 0.551u 1m 0.7u 1m 0.701u 0 0.85u 0 0.851u 1m 1.0u 1m 1.001u 0
+ 3.5u 0 3.501u 1m 3.65u 1m 3.651u 0 3.8u 0 3.801u 1m 3.95u 1m 3.951u 0)
* the amplitude difference: X in search A, X2 from the swap on
VSEL SEL 0 PWL(0 0 3.2u 0 3.201u 1)
BSP SP 0 V = 0.29 + (v(a) - (v(x)*(1 - v(sel)) + v(x2)*v(sel))/2)*sin(2*pi*{fr}*time)
BSN SN 0 V = 1.56 - (v(a) + v(da) + (v(x)*(1 - v(sel)) + v(x2)*v(sel))/2)*sin(2*pi*{fr}*time)
RSP SP OUTP 17
RSN SN OUTN 50

* the search: a 10 ns window W after each clock falls moves X (1 F, so 1 V per A.s) by
* xs/2^(k+1) after clock k, down if Q = 1 and up if Q = 0; X holds after nbit clocks
VW W 0 PULSE(0 1 {t1+60n} 1n 1n 9n {tper})
BX 0 X I = v(w) * (time < {t1 + nbit*tper}) * {xs} * pow(0.5, floor((time - {t1})/{tper}) + 1)
+ * (v(q) > {vdd/2} ? -1 : 1) / 10n
CX X 0 1
RX X 0 1T
* search B: the same steps from t2, the sense inverted
BX2 0 X2 I = v(w) * (time > {t2}) * (time < {t2 + nbit*tper}) * {xs}
+ * pow(0.5, floor((time - {t2})/{tper}) + 1) * (v(q) > {vdd/2} ? 1 : -1) / 10n
CX2 X2 0 1
RX2 X2 0 1T

* DET_EN, SWAP and CMP_CLK through kit buffers from bench drivers on VDD
VENS ENS 0 PWL(0 0 0.1u 0 0.101u {vdd})
XBEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
VSWS SWS 0 PWL(0 0 3.2u 0 3.201u {vdd})
XBSW SWS 0 0 VDD VDD SWAP sky130_fd_sc_hd__buf_1
CWSW SWAP 0 10f
* the search's ten clocks (t1 + k*tper)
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
* the logic's input buffer on Q
XBQ Q 0 0 VDD VDD QB sky130_fd_sc_hd__buf_1

XDET VDD 0 OUTP OUTN NB VDB EN SWAP DP DN balun_det
XCMP VDD 0 DN DP CK Q balun_cmp

.control
set num_threads=1
save v(dp) v(dn) v(x) v(x2) v(q) v(ck)
tran 0.1n 6.2u 0 20p
linearize
* grid of 0.1 ns: index k is t = k * 0.1 ns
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
* its end: X and DN - DP, CMP_CLK low since 2.95 us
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
