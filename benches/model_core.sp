model_core: small-signal figures of the RF path for the model (model/bench.py), 2.4 GHz
* FIXTURE
* what benches/trim.sp holds (balun_core with balun_trim, balun_bias, the detector pair
* powered down, the mixer loads, the routes of balun_top) with three test fixtures that are
* open in every run but their own, and four replicas of M1 (m1_replica.spice, which
* model/bench.py types out from M1's devices in the netlist under test) at M1's own terminal
* voltages: the extracted core renumbers its devices, so M1's gm cannot be read in place.
* WRITTEN (one row a code, appended)
*   model_op.txt     code, core current, V(G), V(OUTN), V(OUTP)
*   model_rf.txt     code, OUTP, OUTN, RFIN, G phasors (RFIN's source AC 1), replica currents:
*                    drain and source under gate drive, drain under bulk drive, drain and
*                    source under drain drive, drain under source drive (re, im each)
*   model_yp.txt     code, V(OUTP) for 1 A into OUTP, gate bootstrapped to OUTP, OUTN grounded
*   model_yn.txt     code 16: V(OUTN) for 1 A into OUTN, gate and OUTP grounded; the current
*                    out of OUTP into its ground
*   model_yg.txt     code 16: V(G) under RFIN's source, both outputs grounded; the currents out
*                    of OUTP and OUTN into their grounds
*   model_half.txt   code 16, HALF on: OUTP, OUTN, RFIN, G phasors
*   model_deton.txt  code 16, detectors on: the same
*   model_noise.txt  code 16: input-referred noise density (.noise, no KLU)
*   model_tran.txt   code 16: OUTP, OUTN, RFIN over 12.5 ns at 150 mV peak, 1 ps steps
.include cells/balun_core.spice
.include cells/balun_trim.spice
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include benches/loads.spice
.include m1_replica.spice
.param vdd=1.8

* SUPPLY
VDD VDD 0 {vdd}
* core supply through a 0 V ammeter
VIC VDD VDDC 0

* RF
* AC 1 for the small-signal runs, 150 mV peak for the transient
VRF RFS 0 DC 0 AC 1 SIN(0 0.15 2.4e9)
RS RFS RFIN 50
XBIAS VDD 0 RFIN G NB VDB balun_bias

* CORE
* gate through EGX: V(GX) = V(G) + k*(V(OUTP) - V(OPDC)), OPDC held at OUTP's operating
* point; k = 0 but in the Y_P test, where G is grounded and k = 1 carries the gate with OUTP:
* Cgs and gm carry nothing (a coupling capacitor in place of OPDC upset the transient)
EGX GX G OUTP OPDC 0
VOP OPDC 0 0.25
XCORE VDDC 0 GX OUTP OUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF balun_core
XDET VDD 0 OUTP OUTN NB VDB EN 0 DP DN balun_det
VEN EN 0 0
VHALF HALF 0 0
* routes of balun_top, estimated
CwN OUTN 0 15f
CwP OUTP 0 15f
CwG G 0 4f
XLP OUTP VDD 0 mixer_load
XLN OUTN VDD 0 mixer_load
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

* TEST FIXTURES
* AC grounds: 1 F behind 1 Tohm (open), altered to 1 mohm (short); no DC path either way;
* VIP, VIN ammeters of the outputs' grounds
RGG G GG 1e12
CGG GG 0 1
RGP OUTP GP 1e12
CGP GP IP 1
VIP IP 0 0
RGN OUTN GN 1e12
CGN GN IN 1
VIN IN 0 0
* test currents into the outputs, AC 0 but in their own test
ITP 0 OUTP DC 0 AC 0
ITN 0 OUTN DC 0 AC 0

* REPLICAS OF M1
* terminals held at M1's DC voltages (altered after each operating point), bulk at VSS
VRD RD 0 0.9
VRG RG 0 0.7
VRS RS 0 0.25
* A: gate driven (gm, Cgs, Cgd); drain and source through ammeters
VAG RGA RG DC 0 AC 1
VAD RDA RD 0
VAS RSA RS 0
XRA RDA RGA RSA 0 m1_replica
* B: bulk driven (gmb)
VBB RBB 0 DC 0 AC 1
VBD RDB RD 0
XRB RDB RG RS RBB m1_replica
* C: drain driven (gds; the source's share, cds)
VCD RDC RD DC 0 AC 1
VCS RSC RS 0
XRC RDC RG RSC 0 m1_replica
* D: source driven (the drain's share, cm)
VDS RSD RS DC 0 AC 1
VDM RDD RD 0
XRD RDD RG RSD 0 m1_replica

.control
set num_threads=1
set wr_singlescale
set appendwrite
op
let vddv = v(vdd)
set vddval = "$&vddv"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    if $j < $c
      alter vt$j dc = $vddval
    else
      alter vt$j dc = 0
    end
  end
  op
  let code = $c
  let core_a = i(vic)
  let vg = v(g)
  let vn = v(outn)
  let vp = v(outp)
  wrdata model_op.txt code core_a vg vn vp
  set vgv = "$&vg"
  set vnv = "$&vn"
  set vpv = "$&vp"
  alter vrg dc = $vgv
  alter vrd dc = $vnv
  alter vrs dc = $vpv
  alter vop dc = $vpv
  ac lin 1 2.4e9 2.4e9
  let code = $c
  let pr = real(v(outp))
  let pi = imag(v(outp))
  let nr = real(v(outn))
  let ni = imag(v(outn))
  let rr = real(v(rfin))
  let ri = imag(v(rfin))
  let gr = real(v(g))
  let gi = imag(v(g))
  let adr = real(i(vad))
  let adi = imag(i(vad))
  let asr = real(i(vas))
  let asi = imag(i(vas))
  let bdr = real(i(vbd))
  let bdi = imag(i(vbd))
  let cdr = real(i(vcd))
  let cdi = imag(i(vcd))
  let csr = real(i(vcs))
  let csi = imag(i(vcs))
  let ddr = real(i(vdm))
  let ddi = imag(i(vdm))
  wrdata model_rf.txt code pr pi nr ni rr ri gr gi adr adi asr asi bdr bdi cdr cdi csr csi ddr ddi
  alter vrf acmag = 0
  alter itp acmag = 1
  alter egx gain = 1
  alter rgg = 1e-3
  alter rgn = 1e-3
  ac lin 1 2.4e9 2.4e9
  let code = $c
  let pr = real(v(outp))
  let pi = imag(v(outp))
  wrdata model_yp.txt code pr pi
  alter vrf acmag = 1
  alter itp acmag = 0
  alter egx gain = 0
  alter rgg = 1e12
  alter rgn = 1e12
  if $c = 16
    alter vrf acmag = 0
    alter itn acmag = 1
    alter rgg = 1e-3
    alter rgp = 1e-3
    ac lin 1 2.4e9 2.4e9
    let code = $c
    let nr = real(v(outn))
    let ni = imag(v(outn))
    let ipr = real(i(vip))
    let ipi = imag(i(vip))
    wrdata model_yn.txt code nr ni ipr ipi
    alter vrf acmag = 1
    alter itn acmag = 0
    alter rgg = 1e12
    alter rgn = 1e-3
    ac lin 1 2.4e9 2.4e9
    let code = $c
    let gr = real(v(g))
    let gi = imag(v(g))
    let ipr = real(i(vip))
    let ipi = imag(i(vip))
    let inr = real(i(vin))
    let ini = imag(i(vin))
    wrdata model_yg.txt code gr gi ipr ipi inr ini
    alter rgp = 1e12
    alter rgn = 1e12
    alter vhalf dc = $vddval
    ac lin 1 2.4e9 2.4e9
    let pr = real(v(outp))
    let pi = imag(v(outp))
    let nr = real(v(outn))
    let ni = imag(v(outn))
    let rr = real(v(rfin))
    let ri = imag(v(rfin))
    let gr = real(v(g))
    let gi = imag(v(g))
    wrdata model_half.txt pr pi nr ni rr ri gr gi
    alter vhalf dc = 0
    alter ven dc = $vddval
    ac lin 1 2.4e9 2.4e9
    let pr = real(v(outp))
    let pi = imag(v(outp))
    let nr = real(v(outn))
    let ni = imag(v(outn))
    let rr = real(v(rfin))
    let ri = imag(v(rfin))
    let gr = real(v(g))
    let gi = imag(v(g))
    wrdata model_deton.txt pr pi nr ni rr ri gr gi
    alter ven dc = 0
    * the spectrum's plot is the current one after .noise
    noise v(outn,outp) vrf lin 1 2.4e9 2.4e9
    wrdata model_noise.txt inoise_spectrum onoise_spectrum
  end
end
* back to the reset code for the transient
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  if $j < 16
    alter vt$j dc = $vddval
  else
    alter vt$j dc = 0
  end
end
tran 1p 12.5n 0 1p
wrdata model_tran.txt v(outp) v(outn) v(rfin)
.endc
.end
