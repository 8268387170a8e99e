* bias_block: balun_bias with the balun core at the reset code; DC levels and settling
.include cells/balun_trim.spice
.include cells/balun_core.spice
.include cells/balun_bias.spice
.option scale=1e-6
.param vdd=1.8

* SUPPLY
* 0 to vdd in 100 ns, as in cal
VSUP VDD 0 PWL(0 0 100n {vdd})
VSS VSS 0 0
* 0 V ammeters in the bias block's and the core's supplies
VIB VDD VDDB 0
VIC VDD VDDC 0
* RF input idle behind the 50 ohm source
RSRC RFIN VSS 50

* BIAS AND CORE
xbias VDDB VSS RFIN G NB VDB balun_bias
* reset code 16: T0..T15 and HALF on, T16..T30 off
xcore VDDC VSS G OUTP OUTN  VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD balun_core

.control
set num_threads=1
tran 0.5n 3u 0 1n
* MEASURES
* 1 ns grid: index k is t = k ns; final values are means over 2.5-3 us
linearize
let ic = i(VIC)
let ib = i(VIB)
let ic_end = mean(ic[2500,3000])
let bias_ua = mean(ib[2500,3000]) * 1e6
let core_ma = ic_end * 1e3
let vg_end = mean(v(xbias.VG)[2500,3000])
let nb_end = mean(v(NB)[2500,3000])
let vdb_end = mean(v(VDB)[2500,3000])
* settling: last time the core current is over 1 % off its final value, from VDD valid (100 ns)
let late = (abs(ic / ic_end - 1) gt 0.01) * time
let settle_ns = (vecmax(late) - 100e-9) * 1e9
echo "bias_ua = $&bias_ua"
echo "core_ma = $&core_ma"
echo "vg = $&vg_end"
echo "nb = $&nb_end"
echo "vdb = $&vdb_end"
echo "settle_ns = $&settle_ns"
.endc
.end
