* Behavioural stand-in for vernier_tdc: ideal thresholds at (k - 3.5) LSB in XSPICE
* delay elements and flip-flops, retimed on clk_rt. Trim and offset inputs are ignored.
.param tdc_lsb=15p
.subckt vernier_tdc start stop clk_rt t0_0 t0_1 t0_2 t0_3 t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3 o0 o1 o2 o3 o4 q0 q1 q2 q3 q4 q5 q6 q7 q_cal vdd vss
.model tadc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model tdac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model tdff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model tstop d_buffer(rise_delay={5*tdc_lsb} fall_delay={5*tdc_lsb})
Ain [start stop clk_rt] [dstart dstop drt] tadc
Astop dstop dstop5 tstop
.model tdel0 d_buffer(rise_delay={1.5*tdc_lsb} fall_delay={1.5*tdc_lsb})
Adel0 dstart s0 tdel0
Aarb0 dstop5 s0 NULL NULL a0 late0 tdff
Aret0 late0 drt NULL NULL r0 NULL tdff
.model tdel1 d_buffer(rise_delay={2.5*tdc_lsb} fall_delay={2.5*tdc_lsb})
Adel1 dstart s1 tdel1
Aarb1 dstop5 s1 NULL NULL a1 late1 tdff
Aret1 late1 drt NULL NULL r1 NULL tdff
.model tdel2 d_buffer(rise_delay={3.5*tdc_lsb} fall_delay={3.5*tdc_lsb})
Adel2 dstart s2 tdel2
Aarb2 dstop5 s2 NULL NULL a2 late2 tdff
Aret2 late2 drt NULL NULL r2 NULL tdff
.model tdel3 d_buffer(rise_delay={4.5*tdc_lsb} fall_delay={4.5*tdc_lsb})
Adel3 dstart s3 tdel3
Aarb3 dstop5 s3 NULL NULL a3 late3 tdff
Aret3 late3 drt NULL NULL r3 NULL tdff
.model tdel4 d_buffer(rise_delay={5.5*tdc_lsb} fall_delay={5.5*tdc_lsb})
Adel4 dstart s4 tdel4
Aarb4 dstop5 s4 NULL NULL a4 late4 tdff
Aret4 late4 drt NULL NULL r4 NULL tdff
.model tdel5 d_buffer(rise_delay={6.5*tdc_lsb} fall_delay={6.5*tdc_lsb})
Adel5 dstart s5 tdel5
Aarb5 dstop5 s5 NULL NULL a5 late5 tdff
Aret5 late5 drt NULL NULL r5 NULL tdff
.model tdel6 d_buffer(rise_delay={7.5*tdc_lsb} fall_delay={7.5*tdc_lsb})
Adel6 dstart s6 tdel6
Aarb6 dstop5 s6 NULL NULL a6 late6 tdff
Aret6 late6 drt NULL NULL r6 NULL tdff
.model tdel7 d_buffer(rise_delay={8.5*tdc_lsb} fall_delay={8.5*tdc_lsb})
Adel7 dstart s7 tdel7
Aarb7 dstop5 s7 NULL NULL a7 late7 tdff
Aret7 late7 drt NULL NULL r7 NULL tdff
.model tdelcal d_buffer(rise_delay={0.5*tdc_lsb} fall_delay={0.5*tdc_lsb})
Adelcal dstart scal tdelcal
Aarbcal dstop5 scal NULL NULL acal latecal tdff
Aretcal latecal drt NULL NULL rcal NULL tdff
Aout [r0 r1 r2 r3 r4 r5 r6 r7 rcal] [q0 q1 q2 q3 q4 q5 q6 q7 q_cal] tdac
.ends
