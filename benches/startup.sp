* startup: balun_bias and the balun core after a supply ramp, the reference left to start alone
.include cells/balun_trim.spice
.include cells/balun_core.spice
.include cells/balun_bias.spice
.option scale=1e-6
.param vdd=1.8
.param tramp=1e-6

* SUPPLY
* 0 to vdd over tramp; no .ic and no nodeset anywhere
VSUP VDD 0 PWL(0 0 {tramp} {vdd})
VSS VSS 0 0
* 0 V ammeter in the core's supply
VIC VDD VDDC 0
* RF input idle behind the 50 ohm source
RSRC RFIN VSS 50

* BIAS AND CORE
xbias VDD VSS RFIN G NB VDB balun_bias
* reset code 16: T0..T15 and HALF on, T16..T30 off
xcore VDDC VSS G OUTP OUTN  VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD balun_core

* ANALYSIS
* maximum step tramp/200, at most 0.5 us: the circuit moves only as fast as the ramp and its
* own ~0.1 us start-up, and the 100 us ramp stays at a few thousand points
.tran {tramp/1000} {2*tramp + 5e-6} 0 {min(tramp/200, 0.5e-6)}

.control
set num_threads=1
run
let ic = i(VIC)
let core_ma = ic[length(ic) - 1] * 1e3
echo "core_ma = $&core_ma"
.endc
.end
