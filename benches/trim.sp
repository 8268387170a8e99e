trim: the RF path at 2.4 GHz at each of the 32 trim codes
* FIXTURE
* balun_core with balun_trim, balun_bias, the detector pair powered down, mixer loads
* static levels on T0..T30, HALF off: the array as the search walks it
* WRITTEN, for benches/trim_post.py
*   trim_op.txt         core current, VG
*   trim_codes.txt      code; OUTP, OUTN, RFIN phasors at 2.4 GHz (trim_codes_10m.txt: 10 MHz)
*   trim_onoff.txt      OUTP, OUTN at code 16, detectors off, then on
*   trim_half.txt       OUTP, OUTN at code 16 with HALF on, detectors off
*   trim_array.txt      admittance of the trim array alone, all branches off, then all on
*   trim_core2.txt      admittance at OUTP of a second core with M1 off, all branches off and
*                       on, each at 2.4 GHz and 10 MHz: the array in place, drawn when extracted
.include cells/balun_core.spice
.include cells/balun_trim.spice
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include benches/loads.spice
.param vdd=1.8

* SUPPLY, RF, CORE
VDD VDD 0 {vdd}
* core supply through a 0 V ammeter
VIC VDD VDDC 0
VRF RFS 0 DC 0 AC 1
RS RFS RFIN 50
XBIAS VDD 0 RFIN G NB VDB balun_bias
XCORE VDDC 0 G OUTP OUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF balun_core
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
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
VT5 T5 0 0
VT6 T6 0 0
VT7 T7 0 0
VT8 T8 0 0
VT9 T9 0 0
VT10 T10 0 0
VT11 T11 0 0
VT12 T12 0 0
VT13 T13 0 0
VT14 T14 0 0
VT15 T15 0 0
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

* TRIM ARRAY ALONE
* admittance into S at OUTP's DC level: what the off branches pass (real part) and add (C)
VSA SA 0 DC 0.25 AC 1
XTA SA 0 TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TA10 TA11 TA12 TA13 TA14 TA15 TA16 TA17 TA18 TA19 TA20 TA21 TA22 TA23 TA24 TA25 TA26 TA27 TA28 TA29 TA30 HA balun_trim
VHA HA 0 0
VA0 TA0 0 0
VA1 TA1 0 0
VA2 TA2 0 0
VA3 TA3 0 0
VA4 TA4 0 0
VA5 TA5 0 0
VA6 TA6 0 0
VA7 TA7 0 0
VA8 TA8 0 0
VA9 TA9 0 0
VA10 TA10 0 0
VA11 TA11 0 0
VA12 TA12 0 0
VA13 TA13 0 0
VA14 TA14 0 0
VA15 TA15 0 0
VA16 TA16 0 0
VA17 TA17 0 0
VA18 TA18 0 0
VA19 TA19 0 0
VA20 TA20 0 0
VA21 TA21 0 0
VA22 TA22 0 0
VA23 TA23 0 0
VA24 TA24 0 0
VA25 TA25 0 0
VA26 TA26 0 0
VA27 TA27 0 0
VA28 TA28 0 0
VA29 TA29 0 0
VA30 TA30 0 0

* ARRAY IN PLACE
* a second core, M1 off, OUTP held at the array's bias; its admittance at OUTP minus that at
* 10 MHz takes the off array's real part along with R2M's and M1's change over frequency
XCORE2 VDD 0 G2 SB ON2 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30
+ HB balun_core
VG2 G2 0 0
VSB SB 0 DC 0.25 AC 1
VHB HB 0 0
VB0 TB0 0 0
VB1 TB1 0 0
VB2 TB2 0 0
VB3 TB3 0 0
VB4 TB4 0 0
VB5 TB5 0 0
VB6 TB6 0 0
VB7 TB7 0 0
VB8 TB8 0 0
VB9 TB9 0 0
VB10 TB10 0 0
VB11 TB11 0 0
VB12 TB12 0 0
VB13 TB13 0 0
VB14 TB14 0 0
VB15 TB15 0 0
VB16 TB16 0 0
VB17 TB17 0 0
VB18 TB18 0 0
VB19 TB19 0 0
VB20 TB20 0 0
VB21 TB21 0 0
VB22 TB22 0 0
VB23 TB23 0 0
VB24 TB24 0 0
VB25 TB25 0 0
VB26 TB26 0 0
VB27 TB27 0 0
VB28 TB28 0 0
VB29 TB29 0 0
VB30 TB30 0 0

.control
set num_threads=1
set wr_singlescale
set appendwrite
* OPERATING POINT
op
let core_a = i(vic)
let vg = v(g)
wrdata trim_op.txt core_a vg
let vddv = v(vdd)
set vddval = "$&vddv"
* CODE SWEEP
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    if $j < $c
      alter vt$j dc = $vddval
    else
      alter vt$j dc = 0
    end
  end
  ac lin 1 2.4e9 2.4e9
  let code = $c
  let pr = real(v(outp))
  let pi = imag(v(outp))
  let nr = real(v(outn))
  let ni = imag(v(outn))
  let rr = real(v(rfin))
  let ri = imag(v(rfin))
  wrdata trim_codes.txt code pr pi nr ni rr ri
  ac lin 1 1e7 1e7
  let code = $c
  let pr = real(v(outp))
  let pi = imag(v(outp))
  let nr = real(v(outn))
  let ni = imag(v(outn))
  let rr = real(v(rfin))
  let ri = imag(v(rfin))
  wrdata trim_codes_10m.txt code pr pi nr ni rr ri
end
* CODE 16: DETECTORS OFF, HALF ON, DETECTORS ON
* small signal about each state's operating point: the change of imbalance when the
* detectors power down after a search
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  if $j < 16
    alter vt$j dc = $vddval
  else
    alter vt$j dc = 0
  end
end
ac lin 1 2.4e9 2.4e9
let pr = real(v(outp))
let pi = imag(v(outp))
let nr = real(v(outn))
let ni = imag(v(outn))
wrdata trim_onoff.txt pr pi nr ni
alter vhalf dc = $vddval
ac lin 1 2.4e9 2.4e9
let pr = real(v(outp))
let pi = imag(v(outp))
let nr = real(v(outn))
let ni = imag(v(outn))
wrdata trim_half.txt pr pi nr ni
alter vhalf dc = 0
alter ven dc = $vddval
ac lin 1 2.4e9 2.4e9
let pr = real(v(outp))
let pi = imag(v(outp))
let nr = real(v(outn))
let ni = imag(v(outn))
wrdata trim_onoff.txt pr pi nr ni
* ARRAY ALONE: ALL OFF, ALL ON
ac lin 1 2.4e9 2.4e9
let yr = real(-i(vsa))
let yi = imag(-i(vsa))
wrdata trim_array.txt yr yi
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alter va$j dc = $vddval
end
ac lin 1 2.4e9 2.4e9
let yr = real(-i(vsa))
let yi = imag(-i(vsa))
wrdata trim_array.txt yr yi
* ARRAY IN PLACE: ALL OFF, ALL ON, EACH AT 2.4 GHZ AND 10 MHZ
ac lin 1 2.4e9 2.4e9
let yr = real(-i(vsb))
let yi = imag(-i(vsb))
wrdata trim_core2.txt yr yi
ac lin 1 1e7 1e7
let yr = real(-i(vsb))
let yi = imag(-i(vsb))
wrdata trim_core2.txt yr yi
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alter vb$j dc = $vddval
end
ac lin 1 2.4e9 2.4e9
let yr = real(-i(vsb))
let yi = imag(-i(vsb))
wrdata trim_core2.txt yr yi
ac lin 1 1e7 1e7
let yr = real(-i(vsb))
let yi = imag(-i(vsb))
wrdata trim_core2.txt yr yi
.endc
.end
