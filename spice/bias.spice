.subckt bias en vbp vdd vss

* REFERENCE
* XMN2 holds XMN1's gate-source voltage across XR, so the current follows the LVT
* threshold and not the supply.
XMN1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ its gate-source voltage sets the current
XMN2 vbp x g vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT, so that x stays below the mirror's saturation limit at 1.71 V and -40 C
XR g vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.6 $ about 40 uA at tt, of which the supply branch takes 13
XPC1A vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop mirror diode unit, the unit of the DAC's sources
XPC1B vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop mirror diode unit
XPC1C vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop mirror diode unit
XPC1D vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop mirror diode unit
XCX vss x vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 2 pF: the loop's dominant pole, without it the loop rings at a few MHz
XPC2 x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loop mirror, feeds XMN1

* SUPPLY COMPENSATION
* XPSC returns a current that grows with the supply to the mirror diode, so the output
* falls by about 2 % from 1.71 V to 1.89 V, against the ring's own rise with the supply.
XPS sv sv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, so that its drop drifts little with temperature
XR2 sv vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ sets the supply slope
XPSC vbp sv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPS

* START-UP
* While the loop carries no current, x stays low and st high, and XNKICK draws current
* from the mirror diode. Once x is up, st falls and XNKICK is off.
XPST st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA while running
XNST st x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds st low once x is up
XNKICK vbp st kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up current
XNKEN kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no start-up while disabled

* ENABLE
XPENB enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter
XNENB enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter
XPOFF vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ every mirror off while disabled
XNOFF x enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the loop off while disabled

* WIRE LOADS
Cw_g g vss 2f
Cw_x x vss 2f
Cw_vbp vbp vss 2f
Cw_st st vss 1f
Cw_sv sv vss 1f
.ends bias
