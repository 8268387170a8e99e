swap_ac: the detector crossbar at 2.4 GHz in both SWAP states and off; path gains, phase, loads (R17)
* FIXTURE
* balun_bias for NB and VDB; core outputs as ideal sources at their tt DC levels, driven one
* at a time (ac 1); EN and SWAP static
* STATES
*   L   SWAP low, EN high, search A     ac1 OUTP driven, ac2 OUTN driven
*   H   SWAP high, EN high, search B    ac3, ac4
*   O   SWAP low, EN low, after DONE    ac5, ac6
* PRINTED
*   swap_gain_mm_pct  largest |G_L - G_H| / mean over the four follower gates, per cent:
*                     the switch's part of the path, which the swap does not average out
*   swap_theta        omega*R_on*C behind the on switch, -Im/Re of V(Y)/V(X), worst of
*                     the four paths of L and H
*   det_load_p_ff     C at OUTP, OUTN in antiphase at equal amplitude, Im(Y_pp - Y_pn)/omega,
*                     worst of L, H and O; det_load_n_ff alike
*   det_load_mm_ff    largest |C_OUTP - C_OUTN| in a state
*   det_load_step_ff  largest change of one output's C between states
*   det_shunt_p_kohm  1/Re(Y_pp - Y_pn) in L; det_shunt_n_kohm alike
.include cells/balun_bias.spice
.include cells/balun_det.spice
.param vdd=1.8

* SUPPLY AND BIAS
VSUP VDD 0 {vdd}
RSRC RFIN 0 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
RG G 0 1G
* STIMULUS
VP OUTP 0 DC 0.29 AC 1
VN OUTN 0 DC 1.56 AC 0
VEN EN 0 {vdd}
VSW SWAP 0 0

* DETECTORS
XDET VDD 0 OUTP OUTN NB VDB EN SWAP DP DN balun_det

.control
set num_threads=1
let w = 2*pi*2.4e9
* OPERATING POINT
op
let vv = v(vdd)
set vdds = "$&vv"
* VDB: near 0 if the bias failed to start
let swap_vdb_v = v(vdb)
echo "swap_vdb_v = $&swap_vdb_v"
* STATE L
ac lin 1 2.4e9 2.4e9
let yp_p = -i(vp)
let yn_p = -i(vn)
let g_app = abs(v(xdet.app))
let g_anp = abs(v(xdet.anp))
let r1 = v(xdet.yp) / v(xdet.xp)
alter vp acmag=0
alter vn acmag=1
ac lin 1 2.4e9 2.4e9
let yp_n = -i(vp)
let yn_n = -i(vn)
let g_apn = abs(v(xdet.apn))
let g_ann = abs(v(xdet.ann))
let r2 = v(xdet.yn) / v(xdet.xn)
* STATE H
alter vsw dc=$vdds
alter vp acmag=1
alter vn acmag=0
ac lin 1 2.4e9 2.4e9
let yp_p = -i(vp)
let yn_p = -i(vn)
let g_apn = abs(v(xdet.apn))
let g_ann = abs(v(xdet.ann))
let r1 = v(xdet.yn) / v(xdet.xp)
alter vp acmag=0
alter vn acmag=1
ac lin 1 2.4e9 2.4e9
let yp_n = -i(vp)
let yn_n = -i(vn)
let g_app = abs(v(xdet.app))
let g_anp = abs(v(xdet.anp))
let r2 = v(xdet.yp) / v(xdet.xn)
* STATE O
alter vsw dc=0
alter ven dc=0
alter vp acmag=1
alter vn acmag=0
ac lin 1 2.4e9 2.4e9
let yp_p = -i(vp)
let yn_p = -i(vn)
alter vp acmag=0
alter vn acmag=1
ac lin 1 2.4e9 2.4e9
let yp_n = -i(vp)
let yn_n = -i(vn)
* MEASURES
* loads, outputs in antiphase (fF)
let cpl = imag(ac1.yp_p - ac2.yp_n) / w * 1e15
let cnl = imag(ac2.yn_n - ac1.yn_p) / w * 1e15
let cph = imag(ac3.yp_p - ac4.yp_n) / w * 1e15
let cnh = imag(ac4.yn_n - ac3.yn_p) / w * 1e15
let cpo = imag(ac5.yp_p - ac6.yp_n) / w * 1e15
let cno = imag(ac6.yn_n - ac5.yn_p) / w * 1e15
let det_load_p_ff = max(max(cpl, cph), cpo)
let det_load_n_ff = max(max(cnl, cnh), cno)
let det_load_mm_ff = max(max(abs(cpl - cnl), abs(cph - cnh)), abs(cpo - cno))
let sp = max(max(cpl, cph), cpo) - min(min(cpl, cph), cpo)
let sn = max(max(cnl, cnh), cno) - min(min(cnl, cnh), cno)
let det_load_step_ff = max(sp, sn)
* shunt resistance (kohm), state L
let det_shunt_p_kohm = 1e-3 / real(ac1.yp_p - ac2.yp_n)
let det_shunt_n_kohm = 1e-3 / real(ac2.yn_n - ac1.yn_p)
* path gains, L against H
let mm_app = abs(ac1.g_app - ac4.g_app) / (ac1.g_app + ac4.g_app) * 200
let mm_anp = abs(ac1.g_anp - ac4.g_anp) / (ac1.g_anp + ac4.g_anp) * 200
let mm_apn = abs(ac2.g_apn - ac3.g_apn) / (ac2.g_apn + ac3.g_apn) * 200
let mm_ann = abs(ac2.g_ann - ac3.g_ann) / (ac2.g_ann + ac3.g_ann) * 200
let swap_gain_mm_pct = max(max(mm_app, mm_anp), max(mm_apn, mm_ann))
let swap_gain_p = min(min(ac1.g_app, ac4.g_app), min(ac2.g_apn, ac3.g_apn))
let swap_gain_n = min(min(ac1.g_anp, ac4.g_anp), min(ac2.g_ann, ac3.g_ann))
* theta across each on switch
let th1 = -imag(ac1.r1) / real(ac1.r1)
let th2 = -imag(ac2.r2) / real(ac2.r2)
let th3 = -imag(ac3.r1) / real(ac3.r1)
let th4 = -imag(ac4.r2) / real(ac4.r2)
let swap_theta = max(max(th1, th2), max(th3, th4))
echo "det_load_p_l_ff = $&cpl"
echo "det_load_n_l_ff = $&cnl"
echo "det_load_p_h_ff = $&cph"
echo "det_load_n_h_ff = $&cnh"
echo "det_load_p_o_ff = $&cpo"
echo "det_load_n_o_ff = $&cno"
echo "det_load_p_ff = $&det_load_p_ff"
echo "det_load_n_ff = $&det_load_n_ff"
echo "det_load_mm_ff = $&det_load_mm_ff"
echo "det_load_step_ff = $&det_load_step_ff"
echo "det_shunt_p_kohm = $&det_shunt_p_kohm"
echo "det_shunt_n_kohm = $&det_shunt_n_kohm"
echo "swap_gain_p = $&swap_gain_p"
echo "swap_gain_n = $&swap_gain_n"
echo "swap_gain_mm_pct = $&swap_gain_mm_pct"
echo "swap_theta_l = $&th1"
echo "swap_theta_h = $&th3"
echo "swap_theta = $&swap_theta"
.endc
.end
