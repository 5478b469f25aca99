.subckt mdll_core ref clk band0 band1 band2 band3 band4 band5 dac0 dac1 dac2 dac3 dac4 dac5 t0_0 t0_1 t0_2 t0_3 t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3 o0 o1 o2 o3 o4 inj_en cal_tie q0 q1 q2 q3 q4 q5 q6 q7 q_cal div_clk clk_ref vdd vss

* CODE REGISTER
xcode clk_dac band0 band1 band2 band3 band4 band5 dac0 dac1 dac2 dac3 dac4 dac5 band_q0 band_q1 band_q2 band_q3 band_q4 band_q5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5 vdd vss code_reg

* BIAS AND DAC
xbias vdd vbp vdd vss bias
xdac dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5 vbp iring vdd vss dac6

* OSCILLATOR
xring ref_inj sel cal_tie iring band_q0 band_q1 band_q2 band_q3 band_q4 band_q5 ring_out ring_in ring_tap start_raw stop_raw vdd vss ring_osc

* DIVIDER, SELECT AND TDC GATING
xdiv ref ring_out ring_in ring_tap start_raw stop_raw inj_en cal_tie sel ref_inj start stop div_clk clk_rt clk_ref clk_dac vdd vss div_sel

* TDC
xtdc start stop clk_rt t0_0 t0_1 t0_2 t0_3 t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3 o0 o1 o2 o3 o4 q0 q1 q2 q3 q4 q5 q6 q7 q_cal vdd vss vernier_tdc

* OUTPUT
xout ring_out clk vdd vss outbuf

* WIRE LOADS
* Estimated routes between blocks in a compact floorplan: about 0.2 fF/um of
* minimum-width metal 1 and 2 over 10 to 40 um.
Cw_vbp vbp vss 4f
Cw_iring iring vss 4f
Cw_ring_out ring_out vss 6f
Cw_ring_in ring_in vss 4f
Cw_sel sel vss 4f
Cw_ref_inj ref_inj vss 4f
Cw_ring_tap ring_tap vss 4f
* The replica outputs carry the same route as ring_out, since the replicas stand for the mux
* branches driving it.
Cw_start_raw start_raw vss 6f
Cw_stop_raw stop_raw vss 6f
Cw_start start vss 6f
Cw_stop stop vss 6f
Cw_clk_rt clk_rt vss 6f
* clk_dac runs from div_sel to the code register and along its twelve flops.
Cw_clk_dac clk_dac vss 10f
.ends
