det: the detector pair with its bias and the comparator's input as load; turn-on, settling, DC steps
* balun_bias supplies NB and VDB (its own start-up, no .ic); balun_det sees the two core
* outputs as sources of the core's output resistance (OUTP ~17 ohm at 0.29 V, OUTN 50 ohm at
* 1.56 V, antiphase, 88 mV peak each: the tt levels of the trim bench); balun_cmp loads DP and
* DN with its clock held low. DET_EN comes through a kit buffer with real edges.
*   0.1 us    VDD valid (ramp from 0 in 100 ns); detectors off
*   0.5 us    DET_EN rises: turn-on from off                      -> det_turnon_ns
*   1.0 us    OUTN amplitude +1.5 dB (1 ns edge)                   -> det_settle_ns (rising)
*   1.3 us    back to 88 mV                                        -> det_settle_ns (falling)
*   1.6 us    DC step of a code change of 8 LSB down: OUTN +16 mV, OUTP -7 mV
*   1.9 us    and back                                             -> det_dcstep_uv
*   2.2 us    DET_EN falls; supply current off over 2.4-2.5 us     -> det_off_ua
* Settling: the last time DN - DP is off its final value by more than 1 % of the 1.5 dB
* step's change, counted from the edge; turn-on: the last time DN or DP is off its own
* settled level by as much, counted from DET_EN at 50 %. DC step: |change of
* DN - DP| 200 ns after the step, the worse of the two steps.
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.param vdd=1.8
.param fr=2.4e9 a0=0.088

VSUP VDD 0 PWL(0 0 100n {vdd})
* 0 V ammeter in the detectors' supply
VID VDD VDDD 0
* bias block, its RF input idle behind the 50 ohm source
RSRC RFIN 0 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
RG G 0 1G

* amplitude of OUTN (V) and DC offsets of both outputs (V), 1 ns edges
VAN AN 0 PWL(0 {a0} 1.0u {a0} 1.001u {a0*1.18850} 1.3u {a0*1.18850} 1.301u {a0})
VDN DCN 0 PWL(0 0 1.6u 0 1.601u 0.016 1.9u 0.016 1.901u 0)
VDP DCP 0 PWL(0 0 1.6u 0 1.601u -0.007 1.9u -0.007 1.901u 0)
BSP SP 0 V = 0.29 + v(dcp) + {a0}*sin(2*pi*{fr}*time)
BSN SN 0 V = 1.56 + v(dcn) - v(an)*sin(2*pi*{fr}*time)
RSP SP OUTP 17
RSN SN OUTN 50

* DET_EN and the comparator clock through kit buffers from bench drivers on VDD
VENS ENS 0 PWL(0 0 0.5u 0 0.501u {vdd} 2.2u {vdd} 2.201u 0)
XBEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
XBCK 0 0 0 VDD VDD CK sky130_fd_sc_hd__buf_1

XDET VDDD 0 OUTP OUTN NB VDB EN 0 DP DN balun_det
XCMP VDD 0 DN DP CK Q balun_cmp

.control
set num_threads=1
save v(dp) v(dn) v(en) i(vid)
tran 0.1n 2.5u 0 10p
linearize
* grid of 0.1 ns: index k is t = k * 0.1 ns
let d = v(dn) - v(dp)
let vh = vecmax(v(en)) / 2
let ien = i(vid)
* DET_EN at 50 %
meas tran ten when v(en)=vh rise=1
let t_en = ten
let det_off_ua = mean(ien[24000,24990]) * 1e6
let det_on_ua = mean(ien[9000,9900]) * 1e6
let det_cm_v = mean((v(dn) + v(dp))[9000,9900]) / 2
* settled values: equal amplitudes (before 1.0 us), after the rising step, after the falling one
let d0 = mean(d[9500,9990])
let d1 = mean(d[12500,12990])
let d2 = mean(d[15500,15990])
let tol = abs(d1 - d0) * 0.01
let det_gain = (d1 - d0) / (0.088 * 0.18850)
* turn-on: each output against its own settled level (DN - DP alone stays near zero
* while both rise together from off, and would read settled at once)
let dn0 = mean(v(dn)[9500,9990])
let dp0 = mean(v(dp)[9500,9990])
let off0 = (((abs(v(dn) - dn0) gt tol) + (abs(v(dp) - dp0) gt tol)) gt 0) * (time gt t_en) * (time lt 0.99e-6)
let det_turnon_ns = (vecmax(off0 * time) - t_en) * 1e9
let off1 = (abs(d - d1) gt tol) * (time gt 1.0e-6) * (time lt 1.29e-6)
let rise_ns = (vecmax(off1 * time) - 1.0e-6) * 1e9
let off2 = (abs(d - d2) gt tol) * (time gt 1.3e-6) * (time lt 1.59e-6)
let fall_ns = (vecmax(off2 * time) - 1.3e-6) * 1e9
let det_settle_ns = max(rise_ns, fall_ns)
* DC steps: DN - DP 200 ns after each step against its value before (means over 2 ns)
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
.endc
.end
