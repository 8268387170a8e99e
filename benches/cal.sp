cal: the whole IP in one transient, first calibration after power-up
* Logic co-simulated; after DONE the detectors and comparator are powered down, then the
* RF outputs are measured over 24 whole cycles from 100 ns after DONE.
* Writes cal_slow.txt (1 ns grid: time, VDD, RSTN, DONE, the charge drawn from VDD, T0..T30)
* and the RF windows cal_pre.txt (before RSTN rises) and cal_post.txt (from 95 ns after the
* last DONE rise to the end); benches/cal_post.py prints the figures.
.param vdd=1.8
* Steps of at most 7 ps (60 a 2.4 GHz cycle) with Gear integration. A maximum step that
* divides the bench's and the bridges' delays and edges (10 ps: clock edges, the 300 ps
* d_cosim delay, 100 ps bridge edges) stopped runs at clock edges with "timestep too small"
* (tt, ss_cold, ss_hot; trapezoidal too); 8 ps and 7 ps ran through at ss_cold and ss_hot
.option method=gear
.include benches/cal_fixture.spice
* RSTN low from power-up, released at 0.5 us
VRS RSS 0 PWL(0 0 500n 0 501n {vdd})

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(rstn) v(done) i(vdd) v(outp) v(outn) v(rfin) v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6) v(xtop.t7) v(xtop.t8) v(xtop.t9) v(xtop.t10) v(xtop.t11) v(xtop.t12) v(xtop.t13) v(xtop.t14) v(xtop.t15) v(xtop.t16) v(xtop.t17) v(xtop.t18) v(xtop.t19) v(xtop.t20) v(xtop.t21) v(xtop.t22) v(xtop.t23) v(xtop.t24) v(xtop.t25) v(xtop.t26) v(xtop.t27) v(xtop.t28) v(xtop.t29) v(xtop.t30)
tran 1n 2.4u 0 7p
let qdd = integ(-i(vdd))
let vh = v(vdd)[length(time)-1]/2
meas tran tdone when v(done)=$&vh rise=last
let ipre1 = mean(time lt 470n)*length(time)
let ipre2 = mean(time lt 495n)*length(time)
let ipost = mean(time lt (tdone+95n))*length(time)
let iend = length(time)-1
let pt = time[$&ipre1,$&ipre2]
let pp = v(outp)[$&ipre1,$&ipre2]
let pn = v(outn)[$&ipre1,$&ipre2]
let pr = v(rfin)[$&ipre1,$&ipre2]
let wt = time[$&ipost,$&iend]
let wp = v(outp)[$&ipost,$&iend]
let wn = v(outn)[$&ipost,$&iend]
let wr = v(rfin)[$&ipost,$&iend]
set tranplot = $curplot
setplot new
let pt = {$tranplot}.pt
let pp = {$tranplot}.pp
let pn = {$tranplot}.pn
let pr = {$tranplot}.pr
setscale pt
wrdata cal_pre.txt pp pn pr
setplot new
let wt = {$tranplot}.wt
let wp = {$tranplot}.wp
let wn = {$tranplot}.wn
let wr = {$tranplot}.wr
setscale wt
wrdata cal_post.txt wp wn wr
setplot $tranplot
linearize v(vdd) v(rstn) v(done) qdd v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6) v(xtop.t7) v(xtop.t8) v(xtop.t9) v(xtop.t10) v(xtop.t11) v(xtop.t12) v(xtop.t13) v(xtop.t14) v(xtop.t15) v(xtop.t16) v(xtop.t17) v(xtop.t18) v(xtop.t19) v(xtop.t20) v(xtop.t21) v(xtop.t22) v(xtop.t23) v(xtop.t24) v(xtop.t25) v(xtop.t26) v(xtop.t27) v(xtop.t28) v(xtop.t29) v(xtop.t30)
wrdata cal_slow.txt v(vdd) v(rstn) v(done) qdd v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6) v(xtop.t7) v(xtop.t8) v(xtop.t9) v(xtop.t10) v(xtop.t11) v(xtop.t12) v(xtop.t13) v(xtop.t14) v(xtop.t15) v(xtop.t16) v(xtop.t17) v(xtop.t18) v(xtop.t19) v(xtop.t20) v(xtop.t21) v(xtop.t22) v(xtop.t23) v(xtop.t24) v(xtop.t25) v(xtop.t26) v(xtop.t27) v(xtop.t28) v(xtop.t29) v(xtop.t30)
.endc
.end
