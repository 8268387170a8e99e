balun_logic bench: calibration logic co-simulated, behavioural comparator stand-in
* FIXTURE
* balun_logic (kit cells as transistors, rtl/balun_cal.sv through d_cosim) against a stand-in
* comparator: Q = 1 (OUTN larger) when the code on T[30:0] exceeds TGT
* TIMELINE
*   0.5 us         RSTN rises; TGT 21.3, code 21 expected
*   2.50-2.55 us   one-clock RSTN pulse after DONE: second wake, TGT 9.6, code 9 expected
* PRINTED
*   done_us        RSTN rise to DONE rise
*   code, code2    counted from the T lines before and after the second wake
*   idd_ua         mean current of the IP's kit cells from RSTN rise to DONE rise
* run from the project root after `make rtl`; $ROOT is the project root, substituted in the
* deck's text before ngspice reads it

.include cells/balun_logic.spice
.option scale=1e-6
.param vdd=1.8
.model balun_cal_vl d_cosim simulation="$ROOT/build/rtl/balun_cal.so" delay=300p

* SUPPLIES
* the IP's kit cells alone on vdd (idd_ua), bench drivers on vdrv
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* DRIVERS
* CLK 20 MHz, 1 ns edges, rising at 25 ns + k*50 ns (RSTN's edges fall mid-cycle), through a
* kit buffer as from a clock driver
vclk clk_s 0 PULSE(0 {vdd} 24.5n 1n 1n 24n 50n)
xdclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_1

* RSTN through a kit buffer
vrst rst_s 0 PWL(0 0 0.4995u 0 0.5005u {vdd} 2.4995u {vdd} 2.5005u 0
+ 2.5495u 0 2.5505u {vdd})
xdrst rst_s 0 0 vdrv vdrv rstn sky130_fd_sc_hd__buf_1

* COMPARATOR STAND-IN
* code counted from the T lines against the balance point TGT; out through a kit buffer as Q
vtgt tgt 0 PWL(0 21.3 2.5u 21.3 2.501u 9.6)
bcnt cnt 0 V = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7)
+   + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14) + v(t15)
+   + v(t16) + v(t17) + v(t18) + v(t19) + v(t20) + v(t21) + v(t22) + v(t23)
+   + v(t24) + v(t25) + v(t26) + v(t27) + v(t28) + v(t29) + v(t30)) / {vdd}
bq   q_s 0 V = {vdd} * 0.5 * (1 + tanh(20 * (v(cnt) - v(tgt))))
xdq  q_s 0 0 vdrv vdrv q sky130_fd_sc_hd__buf_1

* LOGIC
xlogic vdd 0 clk rstn q
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ half cmp_clk det_en done balun_logic

* LOADS
* trim switch gates, StrongARM clock, detector enables, the DONE pin
cl_t0 t0 0 10f
cl_t1 t1 0 10f
cl_t2 t2 0 10f
cl_t3 t3 0 10f
cl_t4 t4 0 10f
cl_t5 t5 0 10f
cl_t6 t6 0 10f
cl_t7 t7 0 10f
cl_t8 t8 0 10f
cl_t9 t9 0 10f
cl_t10 t10 0 10f
cl_t11 t11 0 10f
cl_t12 t12 0 10f
cl_t13 t13 0 10f
cl_t14 t14 0 10f
cl_t15 t15 0 10f
cl_t16 t16 0 10f
cl_t17 t17 0 10f
cl_t18 t18 0 10f
cl_t19 t19 0 10f
cl_t20 t20 0 10f
cl_t21 t21 0 10f
cl_t22 t22 0 10f
cl_t23 t23 0 10f
cl_t24 t24 0 10f
cl_t25 t25 0 10f
cl_t26 t26 0 10f
cl_t27 t27 0 10f
cl_t28 t28 0 10f
cl_t29 t29 0 10f
cl_t30 t30 0 10f
cl_half half 0 10f
cl_cmp cmp_clk 0 50f
cl_det det_en 0 20f
cl_done done 0 5f

.control
set num_threads=1
save vdd rstn done cnt vdd#branch
tran 1n 4.6u
let vh = v(vdd)[0] / 2
* MEASURES
* first crossings; a missing edge leaves the time at 1 s, a failing figure
let up_r  = (v(rstn) gt vh) * (time lt 1e-6)
let t_r   = vecmin(time + (1 - up_r))
let up_d  = (v(done) gt vh) * (time lt 2.45e-6)
let t_d   = vecmin(time + (1 - up_d))
let done_us = (t_d - t_r) * 1e6
* codes held on the T lines before the second wake, and at the end
let w1 = (time gt 2.40e-6) * (time lt 2.45e-6)
let code = floor(vecmax(v(cnt) * w1) + 0.5)
let w2 = (time gt 4.50e-6)
let code2 = floor(vecmax(v(cnt) * w2) + 0.5)
* supply current of the IP's kit cells, RSTN up to DONE up
let win = (time gt t_r) * (time lt t_d)
let q_c = integ(-i(vdd) * win)
let idd_ua = q_c[length(q_c) - 1] / (t_d - t_r) * 1e6
echo "done_us = $&done_us"
echo "code = $&code"
echo "code2 = $&code2"
echo "idd_ua = $&idd_ua"
.endc
.end
