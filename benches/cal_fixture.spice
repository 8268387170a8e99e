* cal and wake fixture: balun_top, its stimulus and loads; the deck adds RSTN's source (RSS)
.include cells/balun_top.spice
.include cells/balun_core.spice
.include cells/balun_trim.spice
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.include cells/balun_logic.spice
.include benches/loads.spice
.model balun_cal_vl d_cosim simulation="$ROOT/build/rtl/balun_cal.so" delay=300p

* SUPPLIES
* 100 ns ramp
VDD VDD 0 PWL(0 0 100n {vdd})
* bench buffers, steady
VDDB VDDB 0 {vdd}

* RF
* 150 mV peak from 50 ohm, from t = 0
VRF RFS 0 DC 0 SIN(0 0.15 2.4e9)
RS RFS RFIN 50

* CLOCK AND RESET
* 20 MHz, rising at 25 ns + k*50 ns; smooth edges (tanh of a sine, 10-90 % ~0.9 ns): a
* PULSE's corners, as breakpoints, stopped runs with "timestep too small" at clock edges
BCK CKS 0 V = {vdd}*0.5*(1 + tanh(20*sin(2*pi*20e6*(time - 25n))))
XBCK CKS 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2
XBRS RSS 0 0 VDDB VDDB RSTN sky130_fd_sc_hd__buf_2

* IP AND LOADS
XTOP VDD 0 RFIN OUTP OUTN CLK RSTN DONE balun_top
XLP OUTP VDD 0 mixer_load
XLN OUTN VDD 0 mixer_load
XBDN DONE 0 0 VDDB VDDB DONEB sky130_fd_sc_hd__buf_1
