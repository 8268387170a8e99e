* Bench fixture of the cal and wake decks (not part of the IP): balun_top with its
* stimulus and loads. The deck that includes it adds RSTN's source and the analysis.
*   VDD: 0 to vdd in 100 ns. RFIN: 150 mV peak, 2.4 GHz, from 50 ohm, from t = 0.
*   CLK: 20 MHz, ~1 ns edges, through a kit buffer. RSTN: through a kit buffer.
*   Loads: the mixer gates (benches/loads.spice) on each output; DONE drives a kit buffer.
.include cells/balun_top.spice
.include cells/balun_core.spice
.include cells/balun_trim.spice
.include cells/balun_bias.spice
.include cells/balun_det.spice
.include cells/balun_cmp.spice
.include cells/balun_logic.spice
.include benches/loads.spice
.model balun_cal_vl d_cosim simulation="$ROOT/build/rtl/balun_cal.so" delay=300p

VDD VDD 0 PWL(0 0 100n {vdd})
* the bench's own kit buffers run from a separate, steady supply
VDDB VDDB 0 {vdd}
VRF RFS 0 DC 0 SIN(0 0.15 2.4e9)
RS RFS RFIN 50
* the clock source has smooth edges (tanh of a sine, 10-90 % in ~0.9 ns, rising at 25 ns
* + k*50 ns): with 10 ps steps a PULSE's corner points, as breakpoints, stopped the run
* (timestep too small) at the first clock edge after VDD at ss_cold
BCK CKS 0 V = {vdd}*0.5*(1 + tanh(20*sin(2*pi*20e6*(time - 25n))))
XBCK CKS 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2
XBRS RSS 0 0 VDDB VDDB RSTN sky130_fd_sc_hd__buf_2
XTOP VDD 0 RFIN OUTP OUTN CLK RSTN DONE balun_top
XLP OUTP VDD 0 mixer_load
XLN OUTN VDD 0 mixer_load
XBDN DONE 0 0 VDDB VDDB DONEB sky130_fd_sc_hd__buf_1
