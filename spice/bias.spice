.subckt bias en vbp vdd vss

* REFERENCE
* XMN2 holds XMN1's gate-source voltage across XR, so the current follows the LVT
* threshold and not the supply.
XMN1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, near the bias where its gate-source voltage and XR's drift cancel over temperature
XMN2 vpc x g vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT, so that x stays below the mirror's saturation limit at 1.71 V and -40 C
XR g vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ about 10 uA at tt
XPC1 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loop mirror diode, LVT for headroom above XMN2 and XR
XCX vss x vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 2 pF: the loop's dominant pole, without it the loop rings at a few MHz
XPC2 x vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loop mirror, feeds XMN1

* OUTPUT
* A copy of XMN1 feeds the diode that the DAC mirrors, built of the DAC's own units.
XMNO vbp g vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMN1
XPD0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, as the DAC's base units
XPD1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, as the DAC's base units
XPD2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, as the DAC's base units
XPD3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, as the DAC's base units

* START-UP
* While the loop carries no current, x stays low and st high, and XNKICK draws current
* from the mirror diode. Once x is up, st falls and XNKICK is off.
XPST st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA while running
XNST st x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds st low once x is up
XNKICK vpc st kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up current
XNKEN kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no start-up while disabled

* ENABLE
XPENB enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter
XNENB enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter
XPOFF vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ loop mirror off while disabled
XPOFFO vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ every DAC mirror off while disabled
XNOFF g enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output copy off while disabled

* WIRE LOADS
Cw_g g vss 2f
Cw_x x vss 2f
Cw_vpc vpc vss 2f
Cw_st st vss 1f
.ends bias
