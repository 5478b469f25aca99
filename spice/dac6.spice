.subckt dac6 d0 d1 d2 d3 d4 d5 vbp iring vdd vss

* BASE CURRENT
XPB0 iring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ base unit, four bias diode units wide
XPB1 iring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ base unit, four bias diode units wide
XPB2 iring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ base unit, four bias diode units wide
XPB3 iring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ base unit, four bias diode units wide

* BINARY SOURCES
* Every bit is built of identical long units, so that the weights stay binary, and
* its current is steered to vss while the bit is low, so that the unit never leaves saturation.
XPU0_0 s0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPON0 iring dn0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, small against the unit
XPOFF0 vss d0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, as the steering switch
XPI0 dn0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter, two switch gates
XNI0 dn0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter

XPU1_0 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU1_1 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPON1 iring dn1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, small against the unit
XPOFF1 vss d1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, as the steering switch
XPI1 dn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter, two switch gates
XNI1 dn1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter

XPU2_0 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU2_1 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU2_2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU2_3 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPON2 iring dn2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, small against the unit
XPOFF2 vss d2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, as the steering switch
XPI2 dn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter, two switch gates
XNI2 dn2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter

XPU3_0 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU3_1 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU3_2 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU3_3 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU3_4 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU3_5 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU3_6 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU3_7 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPON3 iring dn3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, small against the unit
XPOFF3 vss d3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, as the steering switch
XPI3 dn3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter, two switch gates
XNI3 dn3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter

XPU4_0 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_1 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_2 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_3 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_4 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_5 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_6 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_7 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_8 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_9 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_10 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_11 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_12 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_13 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_14 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU4_15 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPON4 iring dn4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, small against the unit
XPOFF4 vss d4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, as the steering switch
XPI4 dn4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter, two switch gates
XNI4 dn4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter

XPU5_0 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_1 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_2 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_3 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_4 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_5 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_6 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_7 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_8 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_9 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_10 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_11 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_12 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_13 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_14 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_15 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_16 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_17 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_18 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_19 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_20 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_21 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_22 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_23 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_24 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_25 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_26 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_27 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_28 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_29 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_30 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPU5_31 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB unit, long for matching and the small weight
XPON5 iring dn5 s5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, small against the unit
XPOFF5 vss d5 s5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, as the steering switch
XPI5 dn5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter, two switch gates
XNI5 dn5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter

* WIRE LOADS
Cw_s0 s0 vss 1f
Cw_dn0 dn0 vss 1f
Cw_s1 s1 vss 1f
Cw_dn1 dn1 vss 1f
Cw_s2 s2 vss 2f
Cw_dn2 dn2 vss 1f
Cw_s3 s3 vss 2f
Cw_dn3 dn3 vss 1f
Cw_s4 s4 vss 3f
Cw_dn4 dn4 vss 1f
Cw_s5 s5 vss 3f
Cw_dn5 dn5 vss 1f
.ends dac6
