* balun_logic: the analog-facing interface of the calibration logic.
*
* CLK, RSTN and Q enter through kit buffers and adc_bridges (threshold vdd/2)
* into the co-simulated logic rtl/balun_cal.sv (d_cosim, Verilator); its
* outputs leave through dac_bridges (levels 0 and vdd, 100 ps edges) into kit
* buffers that drive every line into the analog blocks. The kit cells are
* simulated as transistors (sky130_fd_sc_hd spice netlist, written for
* .option scale=1e-6). No other ideal element is used.
*
* The deck that uses this block must, at top level:
*   the kit's sky130_fd_sc_hd SPICE netlist (the configuration's [spice] include)
*   .param vdd=1.8                (the supply; bridge levels follow it)
*   .model balun_cal_vl d_cosim simulation="$ROOT/build/rtl/balun_cal.so" delay=300p
* The .model card is not in this file: the library path is absolute, and the
* sign-off tool substitutes $ROOT (the project root) in deck text. ngspice
* itself does not expand $ROOT (tried: it looks for the literal path), so a
* deck run by hand needs $ROOT replaced first. delay=300p stands for the
* flip-flops' clock-to-output delay (an assumed figure; d_cosim's default is
* 1 ns). Build the library with `make rtl` (rtl/rtl.mk).
* One balun_logic instance per simulation: the ngspice shim keeps the last
* output values in a static table of the loaded library.
*
* d_cosim port order is that of the Verilated header (checked by rtl/rtl.mk):
* inputs din[2:0] = Q RSTN CLK, outputs dctl[3:0] = DONE DET_EN HALF CMP_CLK,
* then dtrm[30:0] = T30 ... T0.
*
* Timing (see rtl/balun_cal.sv): RSTN low gives code 16 (T0..T15 high), DET_EN
* high, HALF, DONE and CMP_CLK low; DONE rises on the 35th rising CLK edge after
* RSTN rises. RSTN must be low across at least one rising CLK edge or have a
* falling edge for the reset to take hold at the start of a simulation.

.subckt balun_logic VDD VSS CLK RSTN Q
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ HALF CMP_CLK DET_EN DONE

* --- inputs: kit buffer (restores the edge, isolates the bridge), then bridge
xbi_clk  CLK  VSS VSS VDD VDD clk_b  sky130_fd_sc_hd__buf_1   ; one input load on the clock tree
xbi_rst  RSTN VSS VSS VDD VDD rstn_b sky130_fd_sc_hd__buf_1   ; one input load on RSTN
xbi_q    Q    VSS VSS VDD VDD q_b    sky130_fd_sc_hd__buf_1   ; one input load on the comparator's Q
aadc [q_b rstn_b clk_b] [d_q d_rstn d_clk] balun_logic_adc
.model balun_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* --- the logic (model card at top level, see above)
acal [d_q d_rstn d_clk]
+ [d_done d_det d_half d_cmp
+  d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+  d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ balun_cal_vl

* --- outputs: bridge (levels follow vdd), then a kit buffer per line
adac [d_done d_det d_half d_cmp
+  d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+  d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [done_a det_a half_a cmp_a
+  t30_a t29_a t28_a t27_a t26_a t25_a t24_a t23_a t22_a t21_a t20_a t19_a t18_a t17_a t16_a
+  t15_a t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a]
+ balun_logic_dac
.model balun_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

* CMP_CLK drives the StrongARM clock (30-50 fF): buf_4 (4 um hvt pull-up);
* buf_2 gave a 486 ps 10-90 % rise into 60 fF at tt, 1.8 V (logic_tb). The
* static lines settle for five cycles before use: buf_1 is enough for them.
xbo_cmp  cmp_a  VSS VSS VDD VDD CMP_CLK sky130_fd_sc_hd__buf_4
xbo_det  det_a  VSS VSS VDD VDD DET_EN  sky130_fd_sc_hd__buf_1   ; detector enables
xbo_half half_a VSS VSS VDD VDD HALF    sky130_fd_sc_hd__buf_1   ; one trim switch gate
xbo_done done_a VSS VSS VDD VDD DONE    sky130_fd_sc_hd__buf_1   ; to the IP pin

* trim lines: each drives the gate of one trim switch
xbo_t0  t0_a  VSS VSS VDD VDD T0  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t1  t1_a  VSS VSS VDD VDD T1  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t2  t2_a  VSS VSS VDD VDD T2  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t3  t3_a  VSS VSS VDD VDD T3  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t4  t4_a  VSS VSS VDD VDD T4  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t5  t5_a  VSS VSS VDD VDD T5  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t6  t6_a  VSS VSS VDD VDD T6  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t7  t7_a  VSS VSS VDD VDD T7  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t8  t8_a  VSS VSS VDD VDD T8  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t9  t9_a  VSS VSS VDD VDD T9  sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t10 t10_a VSS VSS VDD VDD T10 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t11 t11_a VSS VSS VDD VDD T11 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t12 t12_a VSS VSS VDD VDD T12 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t13 t13_a VSS VSS VDD VDD T13 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t14 t14_a VSS VSS VDD VDD T14 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t15 t15_a VSS VSS VDD VDD T15 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t16 t16_a VSS VSS VDD VDD T16 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t17 t17_a VSS VSS VDD VDD T17 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t18 t18_a VSS VSS VDD VDD T18 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t19 t19_a VSS VSS VDD VDD T19 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t20 t20_a VSS VSS VDD VDD T20 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t21 t21_a VSS VSS VDD VDD T21 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t22 t22_a VSS VSS VDD VDD T22 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t23 t23_a VSS VSS VDD VDD T23 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t24 t24_a VSS VSS VDD VDD T24 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t25 t25_a VSS VSS VDD VDD T25 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t26 t26_a VSS VSS VDD VDD T26 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t27 t27_a VSS VSS VDD VDD T27 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t28 t28_a VSS VSS VDD VDD T28 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t29 t29_a VSS VSS VDD VDD T29 sky130_fd_sc_hd__buf_1   ; trim switch gate
xbo_t30 t30_a VSS VSS VDD VDD T30 sky130_fd_sc_hd__buf_1   ; trim switch gate

* --- estimated wire loads: routes from the logic to the blocks, ~100 um of
* met2 each (~0.1 fF/um); the pin DONE ~50 um
cw_t0 T0 VSS 10f
cw_t1 T1 VSS 10f
cw_t2 T2 VSS 10f
cw_t3 T3 VSS 10f
cw_t4 T4 VSS 10f
cw_t5 T5 VSS 10f
cw_t6 T6 VSS 10f
cw_t7 T7 VSS 10f
cw_t8 T8 VSS 10f
cw_t9 T9 VSS 10f
cw_t10 T10 VSS 10f
cw_t11 T11 VSS 10f
cw_t12 T12 VSS 10f
cw_t13 T13 VSS 10f
cw_t14 T14 VSS 10f
cw_t15 T15 VSS 10f
cw_t16 T16 VSS 10f
cw_t17 T17 VSS 10f
cw_t18 T18 VSS 10f
cw_t19 T19 VSS 10f
cw_t20 T20 VSS 10f
cw_t21 T21 VSS 10f
cw_t22 T22 VSS 10f
cw_t23 T23 VSS 10f
cw_t24 T24 VSS 10f
cw_t25 T25 VSS 10f
cw_t26 T26 VSS 10f
cw_t27 T27 VSS 10f
cw_t28 T28 VSS 10f
cw_t29 T29 VSS 10f
cw_t30 T30 VSS 10f
cw_half HALF VSS 10f
cw_cmp CMP_CLK VSS 10f
cw_det DET_EN VSS 10f
cw_done DONE VSS 5f

.ends balun_logic
