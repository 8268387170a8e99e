trim_drift: the trim's span at 2.4 GHz taken apart into its drift terms (review finding R13)
* copies in one netlist, same codes; each leaves one cause real, the rest frozen at tt, 27 C
* hd_* copies typed out by benches/trim_drift.py --cells (make trim-drift), schematic cells
* each code: op, the core's current copied into the lone loads, .ac at 2.4 GHz and 10 MHz;
* benches/trim_drift.py turns drift.txt into the span and its terms
.include build/trim_drift/drift_cells.spice
.include benches/loads.spice
.param vdd=1.8

* SUPPLY, RF, CODES
VDD VDD 0 {vdd}
VRF RFS 0 DC 0 AC 1
VHALF HALF 0 0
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

* BENCH AS DRAWN
VICF VDD VDDF 0
RSF RFS RFINF 50
XBIASF VDD 0 RFINF GF NBF VDBF hd_bias
XCOREF VDDF 0 GF FP FN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_core_real
XDETF VDD 0 FP FN NBF VDBF 0 0 DPF DNF hd_det
CwNF FN 0 15f
CwPF FP 0 15f
CwGF GF 0 4f
XLPF FP VDD 0 mixer_load
XLNF FN VDD 0 mixer_load

* BENCH, PFET IDEAL
VICP VDD VDDP 0
RSP RFS RFINP 50
XBIASP VDD 0 RFINP GP NBP VDBP hd_bias
XCOREP VDDP 0 GP PP PN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_core_p
XDETP VDD 0 PP PN NBP VDBP 0 0 DPP DNP hd_det
CwNP PN 0 15f
CwPP PP 0 15f
CwGP GP 0 4f
XLPP PP VDD 0 mixer_load
XLNP PN VDD 0 mixer_load

* BENCH, SWITCHES IDEAL WITH THEIR CAPACITANCE
* each switch ideal, the real one held off beside it
VICG VDD VDDG 0
RSG RFS RFING 50
XBIASG VDD 0 RFING GG NBG VDBG hd_bias
XCOREG VDDG 0 GG CP CN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_core_c
XDETG VDD 0 CP CN NBG VDBG 0 0 DPG DNG hd_det
CwNG CN 0 15f
CwPG CP 0 15f
CwGG GG 0 4f
XLPG CP VDD 0 mixer_load
XLNG CN VDD 0 mixer_load

* BENCH, SWITCHES IDEAL
VICD VDD VDDD 0
RSD RFS RFIND 50
XBIASD VDD 0 RFIND GD NBD VDBD hd_bias
XCORED VDDD 0 GD DP DN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_core_s
XDETD VDD 0 DP DN NBD VDBD 0 0 DPD DND hd_det
CwND DN 0 15f
CwPD DP 0 15f
CwGD GD 0 4f
XLPD DP VDD 0 mixer_load
XLND DN VDD 0 mixer_load

* BENCH, SWITCHES IDEAL, NO LOADS
* M1 and the strips' own capacitance alone: no detector, mixer loads or wires
VICE VDD VDDE 0
RSE RFS RFINE 50
XBIASE VDD 0 RFINE GE NBE VDBE hd_bias
XCOREE VDDE 0 GE EP EN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_core_s

* R2 ALONE
* fed with the core's current at the code: the switches' V_DS as in the bench
IA 0 A DC 5m AC 1
XA A 0 VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_arr_real
IAR 0 AR DC 5m AC 1
XAR AR 0 VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_arr_r
IAS 0 AS DC 5m AC 1
XAS AS 0 VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF hd_arr_s

* R1 ALONE
IL L 0 DC 5m AC 1
XL VDD 0 L hd_r1_real
ILP LP 0 DC 5m AC 1
XLP VDD 0 LP hd_r1_p

.control
set num_threads=1
set wr_singlescale
set appendwrite
* CODE SWEEP
op
let vddv = v(vdd)
set vddval = "$&vddv"
let core_ma = i(vicf) * 1e3
print core_ma
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    if $j < $c
      alter vt$j dc = $vddval
    else
      alter vt$j dc = 0
    end
  end
  op
  let id = i(vicf)
  alter ia dc = $&id
  alter iar dc = $&id
  alter ias dc = $&id
  alter il dc = $&id
  alter ilp dc = $&id
  foreach f 2.4e9 1e7
    ac lin 1 $f $f
    let code = $c
    let fp_r = real(v(fp))
    let fp_i = imag(v(fp))
    let fn_r = real(v(fn))
    let fn_i = imag(v(fn))
    let pp_r = real(v(pp))
    let pp_i = imag(v(pp))
    let pn_r = real(v(pn))
    let pn_i = imag(v(pn))
    let cp_r = real(v(cp))
    let cp_i = imag(v(cp))
    let cn_r = real(v(cn))
    let cn_i = imag(v(cn))
    let dp_r = real(v(dp))
    let dp_i = imag(v(dp))
    let dn_r = real(v(dn))
    let dn_i = imag(v(dn))
    let ep_r = real(v(ep))
    let ep_i = imag(v(ep))
    let en_r = real(v(en))
    let en_i = imag(v(en))
    let a_r = real(v(a))
    let a_i = imag(v(a))
    let ar_r = real(v(ar))
    let ar_i = imag(v(ar))
    let as_r = real(v(as))
    let as_i = imag(v(as))
    let l_r = real(v(l))
    let l_i = imag(v(l))
    let lp_r = real(v(lp))
    let lp_i = imag(v(lp))
    wrdata drift.txt code fp_r fp_i fn_r fn_i pp_r pp_i pn_r pn_i cp_r cp_i cn_r cn_i dp_r dp_i dn_r dn_i ep_r ep_i en_r en_i a_r a_i ar_r ar_i as_r as_i l_r l_i lp_r lp_i
  end
end
.endc
.end
