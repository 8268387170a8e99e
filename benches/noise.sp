noise: .noise of the RF path from the 50 ohm source at 2.4 GHz, output V(OUTN, OUTP)
* FIXTURE
* balun_core with balun_trim at the reset code (16, HALF off), balun_bias, the detector pair
* powered down, mixer loads; RFIN from a 50 ohm source
* WRITTEN, for benches/noise_post.py
*   noise_in.txt   input-referred and output noise density at 2.4 GHz
* an estimate: .noise is small-signal, detectors and comparator idle; ngspice has no
* periodic noise analysis
.include cells/balun_core.spice
.include cells/balun_trim.spice
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include benches/loads.spice
.param vdd=1.8

* SUPPLY AND CORE
VDD VDD 0 {vdd}
RS RFS RFIN 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
XCORE VDD 0 G OUTP OUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF balun_core
XDET VDD 0 OUTP OUTN NB VDB EN 0 DP DN balun_det
VEN EN 0 0
VHALF HALF 0 0
* routes of balun_top, estimated
CwN OUTN 0 15f
CwP OUTP 0 15f
CwG G 0 4f
XLP OUTP VDD 0 mixer_load
XLN OUTN VDD 0 mixer_load
* CODES
* reset code: T0..T15 on
VT0 T0 0 {vdd}
VT1 T1 0 {vdd}
VT2 T2 0 {vdd}
VT3 T3 0 {vdd}
VT4 T4 0 {vdd}
VT5 T5 0 {vdd}
VT6 T6 0 {vdd}
VT7 T7 0 {vdd}
VT8 T8 0 {vdd}
VT9 T9 0 {vdd}
VT10 T10 0 {vdd}
VT11 T11 0 {vdd}
VT12 T12 0 {vdd}
VT13 T13 0 {vdd}
VT14 T14 0 {vdd}
VT15 T15 0 {vdd}
VT16 T16 0 0
VT17 T17 0 0
VT18 T18 0 0
VT19 T19 0 0
VT20 T20 0 0
VT21 T21 0 0
VT22 T22 0 0
VT23 T23 0 0
VT24 T24 0 0
VT25 T25 0 0
VT26 T26 0 0
VT27 T27 0 0
VT28 T28 0 0
VT29 T29 0 0
VT30 T30 0 0
* RF SOURCE
VRF RFS 0 DC 0 AC 1

* ANALYSIS
* default sparse solver: KLU breaks .noise
.control
set num_threads=1
set wr_singlescale
noise v(outn,outp) vrf lin 1 2.4e9 2.4e9
setplot noise1
wrdata noise_in.txt inoise_spectrum onoise_spectrum
.endc
.end
