.subckt balun_logic VDD VSS CLK RSTN Q
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ HALF SWAP CMP_CLK DET_EN DONE
* kit cells around the co-simulated rtl/balun_cal.sv (d_cosim, Verilator; make rtl)
* the deck defines the model balun_cal_vl at top level: its library path is absolute ($ROOT,
* which signoff substitutes); delay=300p stands for the flip-flops' clock-to-output
* one instance a simulation: the shim keeps its outputs in a static table
* bridge port order is the Verilated header's, grouped by width (rtl/rtl.mk checks it)
* RSTN must see a rising CLK edge while low, or fall, for the reset to take at power-up

* INPUTS
* kit buffer, then bridge at vdd/2
xbi_clk  CLK  VSS VSS VDD VDD clk_b  sky130_fd_sc_hd__buf_1   ; clock
xbi_rst  RSTN VSS VSS VDD VDD rstn_b sky130_fd_sc_hd__buf_1   ; reset
xbi_q    Q    VSS VSS VDD VDD q_b    sky130_fd_sc_hd__buf_1   ; comparator
aadc [q_b rstn_b clk_b] [d_q d_rstn d_clk] balun_logic_adc
.model balun_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
acal [d_q d_rstn d_clk]
+ [d_swap d_done d_det d_half d_cmp
+  d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+  d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ balun_cal_vl

* OUTPUTS
* bridge, then a kit buffer per line
adac [d_swap d_done d_det d_half d_cmp
+  d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+  d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [swap_a done_a det_a half_a cmp_a
+  t30_a t29_a t28_a t27_a t26_a t25_a t24_a t23_a t22_a t21_a t20_a t19_a t18_a t17_a t16_a
+  t15_a t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a]
+ balun_logic_dac
.model balun_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

* StrongARM clock, 30-50 fF: buf_2 rose in 486 ps into 60 fF (tt)
xbo_cmp  cmp_a  VSS VSS VDD VDD CMP_CLK sky130_fd_sc_hd__buf_4
xbo_det  det_a  VSS VSS VDD VDD DET_EN  sky130_fd_sc_hd__buf_1   ; detector enable
xbo_swap swap_a VSS VSS VDD VDD SWAP    sky130_fd_sc_hd__buf_1   ; detector crossbar
xbo_half half_a VSS VSS VDD VDD HALF    sky130_fd_sc_hd__buf_1   ; half-step switch
xbo_done done_a VSS VSS VDD VDD DONE    sky130_fd_sc_hd__buf_1   ; IP pin

* trim lines
xbo_t0  t0_a  VSS VSS VDD VDD T0  sky130_fd_sc_hd__buf_1
xbo_t1  t1_a  VSS VSS VDD VDD T1  sky130_fd_sc_hd__buf_1
xbo_t2  t2_a  VSS VSS VDD VDD T2  sky130_fd_sc_hd__buf_1
xbo_t3  t3_a  VSS VSS VDD VDD T3  sky130_fd_sc_hd__buf_1
xbo_t4  t4_a  VSS VSS VDD VDD T4  sky130_fd_sc_hd__buf_1
xbo_t5  t5_a  VSS VSS VDD VDD T5  sky130_fd_sc_hd__buf_1
xbo_t6  t6_a  VSS VSS VDD VDD T6  sky130_fd_sc_hd__buf_1
xbo_t7  t7_a  VSS VSS VDD VDD T7  sky130_fd_sc_hd__buf_1
xbo_t8  t8_a  VSS VSS VDD VDD T8  sky130_fd_sc_hd__buf_1
xbo_t9  t9_a  VSS VSS VDD VDD T9  sky130_fd_sc_hd__buf_1
xbo_t10 t10_a VSS VSS VDD VDD T10 sky130_fd_sc_hd__buf_1
xbo_t11 t11_a VSS VSS VDD VDD T11 sky130_fd_sc_hd__buf_1
xbo_t12 t12_a VSS VSS VDD VDD T12 sky130_fd_sc_hd__buf_1
xbo_t13 t13_a VSS VSS VDD VDD T13 sky130_fd_sc_hd__buf_1
xbo_t14 t14_a VSS VSS VDD VDD T14 sky130_fd_sc_hd__buf_1
xbo_t15 t15_a VSS VSS VDD VDD T15 sky130_fd_sc_hd__buf_1
xbo_t16 t16_a VSS VSS VDD VDD T16 sky130_fd_sc_hd__buf_1
xbo_t17 t17_a VSS VSS VDD VDD T17 sky130_fd_sc_hd__buf_1
xbo_t18 t18_a VSS VSS VDD VDD T18 sky130_fd_sc_hd__buf_1
xbo_t19 t19_a VSS VSS VDD VDD T19 sky130_fd_sc_hd__buf_1
xbo_t20 t20_a VSS VSS VDD VDD T20 sky130_fd_sc_hd__buf_1
xbo_t21 t21_a VSS VSS VDD VDD T21 sky130_fd_sc_hd__buf_1
xbo_t22 t22_a VSS VSS VDD VDD T22 sky130_fd_sc_hd__buf_1
xbo_t23 t23_a VSS VSS VDD VDD T23 sky130_fd_sc_hd__buf_1
xbo_t24 t24_a VSS VSS VDD VDD T24 sky130_fd_sc_hd__buf_1
xbo_t25 t25_a VSS VSS VDD VDD T25 sky130_fd_sc_hd__buf_1
xbo_t26 t26_a VSS VSS VDD VDD T26 sky130_fd_sc_hd__buf_1
xbo_t27 t27_a VSS VSS VDD VDD T27 sky130_fd_sc_hd__buf_1
xbo_t28 t28_a VSS VSS VDD VDD T28 sky130_fd_sc_hd__buf_1
xbo_t29 t29_a VSS VSS VDD VDD T29 sky130_fd_sc_hd__buf_1
xbo_t30 t30_a VSS VSS VDD VDD T30 sky130_fd_sc_hd__buf_1

.ends balun_logic
