.subckt coira_logic_cosim CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PT_EN PT_DATA PT_SHIFT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BIAS_EN PRECHARGE SLEEP SLEEP_B READY VDD VSS

* INPUT BRIDGES
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(CODE6 VSS) %vd(CODE5 VSS) %vd(CODE4 VSS)
+ %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS) %vd(PT_EN VSS) %vd(PT_DATA VSS) %vd(PT_SHIFT VSS)]
+ [clk_d rst_n_d en_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d pt_en_d pt_data_d pt_shift_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL
* The .vvp is built, and never committed, with
* iverilog -g2012 -s coira_logic -o build/logic/coira_logic.vvp rtl/*.sv
* Vector bits map MSB first, in the port order of module coira_logic.
* The output delay stands in for the clock-to-output time of the kit flops.
alogic [clk_d rst_n_d en_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d pt_en_d pt_data_d pt_shift_d]
+ [t30_q t29_q t28_q t27_q t26_q t25_q t24_q t23_q t22_q t21_q
+ t20_q t19_q t18_q t17_q t16_q t15_q t14_q t13_q t12_q t11_q
+ t10_q t9_q t8_q t7_q t6_q t5_q t4_q t3_q t2_q t1_q
+ t0_q b1_q b0_q
+ ph14_q ph13_q ph12_q ph11_q ph10_q ph9_q ph8_q ph7_q ph6_q ph5_q ph4_q ph3_q ph2_q ph1_q ph0_q
+ bias_en_q precharge_q sleep_q sleep_b_q ready_q] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/logic/coira_logic.vvp"]

* OUTPUT BRIDGES
aout [t30_q t29_q t28_q t27_q t26_q t25_q t24_q t23_q t22_q t21_q
+ t20_q t19_q t18_q t17_q t16_q t15_q t14_q t13_q t12_q t11_q
+ t10_q t9_q t8_q t7_q t6_q t5_q t4_q t3_q t2_q t1_q
+ t0_q b1_q b0_q
+ ph14_q ph13_q ph12_q ph11_q ph10_q ph9_q ph8_q ph7_q ph6_q ph5_q ph4_q ph3_q ph2_q ph1_q ph0_q
+ bias_en_q precharge_q sleep_q sleep_b_q ready_q]
+ [%vd(t30_a VSS) %vd(t29_a VSS) %vd(t28_a VSS) %vd(t27_a VSS) %vd(t26_a VSS) %vd(t25_a VSS)
+ %vd(t24_a VSS) %vd(t23_a VSS) %vd(t22_a VSS) %vd(t21_a VSS) %vd(t20_a VSS) %vd(t19_a VSS)
+ %vd(t18_a VSS) %vd(t17_a VSS) %vd(t16_a VSS) %vd(t15_a VSS) %vd(t14_a VSS) %vd(t13_a VSS)
+ %vd(t12_a VSS) %vd(t11_a VSS) %vd(t10_a VSS) %vd(t9_a VSS) %vd(t8_a VSS) %vd(t7_a VSS)
+ %vd(t6_a VSS) %vd(t5_a VSS) %vd(t4_a VSS) %vd(t3_a VSS) %vd(t2_a VSS) %vd(t1_a VSS)
+ %vd(t0_a VSS) %vd(b1_a VSS) %vd(b0_a VSS)
+ %vd(ph14_a VSS) %vd(ph13_a VSS) %vd(ph12_a VSS) %vd(ph11_a VSS) %vd(ph10_a VSS) %vd(ph9_a VSS) %vd(ph8_a VSS) %vd(ph7_a VSS) %vd(ph6_a VSS) %vd(ph5_a VSS) %vd(ph4_a VSS) %vd(ph3_a VSS) %vd(ph2_a VSS) %vd(ph1_a VSS) %vd(ph0_a VSS)
+ %vd(bias_en_a VSS) %vd(precharge_a VSS) %vd(sleep_a VSS)
+ %vd(sleep_b_a VSS) %vd(ready_a VSS)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* OUTPUT RESISTANCE
rt0 t0_a T0 1k
rt1 t1_a T1 1k
rt2 t2_a T2 1k
rt3 t3_a T3 1k
rt4 t4_a T4 1k
rt5 t5_a T5 1k
rt6 t6_a T6 1k
rt7 t7_a T7 1k
rt8 t8_a T8 1k
rt9 t9_a T9 1k
rt10 t10_a T10 1k
rt11 t11_a T11 1k
rt12 t12_a T12 1k
rt13 t13_a T13 1k
rt14 t14_a T14 1k
rt15 t15_a T15 1k
rt16 t16_a T16 1k
rt17 t17_a T17 1k
rt18 t18_a T18 1k
rt19 t19_a T19 1k
rt20 t20_a T20 1k
rt21 t21_a T21 1k
rt22 t22_a T22 1k
rt23 t23_a T23 1k
rt24 t24_a T24 1k
rt25 t25_a T25 1k
rt26 t26_a T26 1k
rt27 t27_a T27 1k
rt28 t28_a T28 1k
rt29 t29_a T29 1k
rt30 t30_a T30 1k
rb0 b0_a B0 1k
rb1 b1_a B1 1k
rph0 ph0_a PH0 1k
rph1 ph1_a PH1 1k
rph2 ph2_a PH2 1k
rph3 ph3_a PH3 1k
rph4 ph4_a PH4 1k
rph5 ph5_a PH5 1k
rph6 ph6_a PH6 1k
rph7 ph7_a PH7 1k
rph8 ph8_a PH8 1k
rph9 ph9_a PH9 1k
rph10 ph10_a PH10 1k
rph11 ph11_a PH11 1k
rph12 ph12_a PH12 1k
rph13 ph13_a PH13 1k
rph14 ph14_a PH14 1k
rbias_en bias_en_a BIAS_EN 1k
rprecharge precharge_a PRECHARGE 1k
rsleep sleep_a SLEEP 1k
rsleep_b sleep_b_a SLEEP_B 1k
rready ready_a READY 1k
.ends coira_logic_cosim
