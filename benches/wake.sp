wake: a second calibration after a one-clock RSTN pulse that follows the first (benches/cal_post.py)
.param vdd=1.8
.include benches/cal_fixture.spice

* RESET
* released at 0.5 us; first DONE near 2.38 us; low for one clock, 2.49 to 2.54 us, so the
* detectors restart from off; second DONE near 4.42 us
VRS RSS 0 PWL(0 0 500n 0 501n {vdd} 2490n {vdd} 2491n 0 2540n 0 2541n {vdd})

* ANALYSIS
* steps <= 23 ps, Gear: a step that divides the clock edges, the 300 ps d_cosim delay and the
* 100 ps bridge edges (10 ps) stopped runs at clock edges with "timestep too small"; 23 ps
* is within 0.01 dB and 0.2 deg of 7 ps at tt in a third of the time (doc/design-notes.md)
.option method=gear
.control
set num_threads=1
set wr_singlescale
save v(vdd) v(rstn) v(done) i(vdd) v(outp) v(outn) v(rfin) v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6) v(xtop.t7) v(xtop.t8) v(xtop.t9) v(xtop.t10) v(xtop.t11) v(xtop.t12) v(xtop.t13) v(xtop.t14) v(xtop.t15) v(xtop.t16) v(xtop.t17) v(xtop.t18) v(xtop.t19) v(xtop.t20) v(xtop.t21) v(xtop.t22) v(xtop.t23) v(xtop.t24) v(xtop.t25) v(xtop.t26) v(xtop.t27) v(xtop.t28) v(xtop.t29) v(xtop.t30) v(xtop.swap) v(xtop.q) v(xtop.half)
tran 1n 4.6u 0 23p
let qdd = integ(-i(vdd))
let vh = v(vdd)[length(time)-1]/2
meas tran tdone when v(done)=$&vh rise=last
* windows: 24 cycles before RSTN rises; from 95 ns after the last DONE to the end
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
* each window into a plot of its own, on its own time axis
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
* slow lines on a 1 ns grid
linearize v(vdd) v(rstn) v(done) qdd v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6) v(xtop.t7) v(xtop.t8) v(xtop.t9) v(xtop.t10) v(xtop.t11) v(xtop.t12) v(xtop.t13) v(xtop.t14) v(xtop.t15) v(xtop.t16) v(xtop.t17) v(xtop.t18) v(xtop.t19) v(xtop.t20) v(xtop.t21) v(xtop.t22) v(xtop.t23) v(xtop.t24) v(xtop.t25) v(xtop.t26) v(xtop.t27) v(xtop.t28) v(xtop.t29) v(xtop.t30) v(xtop.swap) v(xtop.q) v(xtop.half)
wrdata cal_slow.txt v(vdd) v(rstn) v(done) qdd v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6) v(xtop.t7) v(xtop.t8) v(xtop.t9) v(xtop.t10) v(xtop.t11) v(xtop.t12) v(xtop.t13) v(xtop.t14) v(xtop.t15) v(xtop.t16) v(xtop.t17) v(xtop.t18) v(xtop.t19) v(xtop.t20) v(xtop.t21) v(xtop.t22) v(xtop.t23) v(xtop.t24) v(xtop.t25) v(xtop.t26) v(xtop.t27) v(xtop.t28) v(xtop.t29) v(xtop.t30) v(xtop.swap) v(xtop.q) v(xtop.half)
.endc
.end
