.subckt div_sel ref ring_out ring_in ring_tap start_raw stop_raw inj_en cal_tie sel ref_inj start stop div_clk clk_rt clk_ref clk_dac vdd vss

* REF BUFFER
XRB1P refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first load on the pad buffer, about 4 fF
XRB1N refn ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first load on the pad buffer, about 4 fF
XRB2P refp refn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the hold-back, the arming gates and the clear gate
XRB2N refp refn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the hold-back, the arming gates and the clear gate

* HOLD-BACK
* ref_inj is held back behind refp, which the arming logic sees, by more than the time from
* an arming sample to sel at the mux. A REF edge just after the sample then still finds sel
* high one stage delay before it reaches the mux.
XRD1P rd1 refp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, so that the capacitor sets the hold-back
XRD1N rd1 refp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so that the capacitor sets the hold-back
XCRD rd1 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 $ sets the hold-back, longer than the arming path at every corner
XRD2P refd rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the edge for refok and the ref_inj driver
XRD2N refd rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge for refok and the ref_inj driver
XRD3P rdn refd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRD3N rdn refd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRB3P ref_inj rdn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one starved inverter's gate and the route, about 20 fF
XRB3N ref_inj rdn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one starved inverter's gate and the route, about 20 fF

* RETIMING AND LOGIC CLOCKS
* clk_rt is timed from start by inverters of the same kind and width as the TDC's line
* inverters, each loaded by a MOS pair, so that it moves with the TDC's last restored edge over
* the corners. stop carries a dummy of the first stage. The NMOS load is inverted while its node
* is high and the PMOS load while it is low, so both edges of clk_rt see nearly the same chain.
XRT1N rt1 start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT1P rt1 start vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT1LN vss rt1 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT1LP vdd rt1 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT2N rt2 rt1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT2P rt2 rt1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT2LN vss rt2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT2LP vdd rt2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT3N rt3 rt2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT3P rt3 rt2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT3LN vss rt3 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT3LP vdd rt3 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT4N rt4 rt3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT4P rt4 rt3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT4LN vss rt4 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT4LP vdd rt4 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT5N rt5 rt4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT5P rt5 rt4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT5LN vss rt5 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT5LP vdd rt5 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT6N rt6 rt5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT6P rt6 rt5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT6LN vss rt6 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT6LP vdd rt6 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT7N rt7 rt6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT7P rt7 rt6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT7LN vss rt7 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT7LP vdd rt7 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT8N rt8 rt7 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT8P rt8 rt7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT8LN vss rt8 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT8LP vdd rt8 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRT9N rt9 rt8 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the TDC line inverter, so the delay tracks the line
XRT9P rt9 rt8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ the TDC line inverter, so the delay tracks the line
XRT9LN vss rt9 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load, nine stages reach the TDC's last edge plus 0.25 ns
XRT9LP vdd rt9 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ stage load for the other edge
XRTOP clk_rt rt9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the edge for the retiming flops
XRTON clk_rt rt9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge for the retiming flops
XRTDN rtd stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dummy of the first clk_rt stage, so that start and stop carry the same load
XRTDP rtd stop vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ dummy of the first clk_rt stage, so that start and stop carry the same load
XRTDLN vss rtd vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ dummy of the first clk_rt stage, so that start and stop carry the same load
XRTDLP vdd rtd vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.4 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ dummy of the first clk_rt stage, so that start and stop carry the same load
* clk_ref continues from clk_rt so that the order of the two never reverses at a corner.
XCR1P cr1 clk_rt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel and a capacitor set the delay
XCR1N cr1 clk_rt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel and a capacitor set the delay
XCCR1 cr1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ stage load
XCR2P cr2 cr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel and a capacitor set the delay
XCR2N cr2 cr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel and a capacitor set the delay
XCCR2 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ stage load
XCR3P cr3 cr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel and a capacitor set the delay
XCR3N cr3 cr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel and a capacitor set the delay
XCCR3 cr3 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ stage load
XCROP clk_ref cr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the edge for the logic's clock buffer
XCRON clk_ref cr3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge for the logic's clock buffer

* DAC WORD CLOCK
* clk_dac continues from clk_ref, so it can never come first. The delay is set by short-channel
* drivers into MOS gate loads, whose capacitance follows the oxide, which gave the least spread over
* the corners. Only the rise of clk_dac clocks the code register, so each stage carries just the
* load that its part of that edge sees: PMOS on a rising node and NMOS on a falling one.
* Six loaded stages are needed at ss_hot, where the logic's slow-corner path from clk_ref to the
* D pins takes about 4.0 ns with the flops' setup. A longer tap would push the DAC's arrival
* further into the frame.
XDT1P dt1 clk_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a light load on clk_ref
XDT1N dt1 clk_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a light load on clk_ref
XDT2P dt2 dt1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the TDC line inverter, drives the load below
XDT2N dt2 dt1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the TDC line inverter
XDT2L vdd dt2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.68 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage load, inverted while dt2 rises
XDT3P dt3 dt2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the TDC line inverter
XDT3N dt3 dt2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the TDC line inverter, drives the load below
XDT3L vss dt3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2.1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage load, inverted while dt3 falls
XDT4P dt4 dt3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the TDC line inverter, drives the load below
XDT4N dt4 dt3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the TDC line inverter
XDT4L vdd dt4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.68 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage load, sized with the others for at least 4.3 ns at ss_hot
XDT5P dt5 dt4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the TDC line inverter
XDT5N dt5 dt4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the TDC line inverter, drives the load below
XDT5L vss dt5 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2.1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage load, sized with the others for at least 4.3 ns at ss_hot
XDT6P dt6 dt5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the TDC line inverter, drives the load below
XDT6N dt6 dt5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the TDC line inverter
XDT6L vdd dt6 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.68 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage load, sized with the others for at least 4.3 ns at ss_hot
XDT7P dt7 dt6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the TDC line inverter
XDT7N dt7 dt6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the TDC line inverter, drives the load below
XDT7L vss dt7 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2.1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage load, sized with the others for at least 4.3 ns at ss_hot
XDTOP clk_dac dt7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives twelve kit flop clocks and the route, about 32 fF
XDTON clk_dac dt7 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives twelve kit flop clocks and the route, about 32 fF

* RING CLOCK BUFFERS
XOB1P ckn ring_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the ring's output, low threshold so that the rise of ring_out is seen early
XOB1N ckn ring_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small load on the ring's output, low threshold so that the rise of ring_out is seen early
XOB2P ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the clocks of two TSPC flops and the handover latch
XOB2N ck ckn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the clocks of two TSPC flops and the handover latch
XOB3P ckh ckn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the handover devices on sel
XOB3N ckh ckn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the handover devices on sel
XIB1P rckn ring_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives IB2, the rise of sel and the handover, kept small for stage 4
XIB1N rckn ring_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives IB2, the rise of sel and the handover, kept small for stage 4
XIB2P rck rckn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the clocks of two TSPC flops and IB3
XIB2N rck rckn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the clocks of two TSPC flops and IB3
XIB3P rlow rck vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ high while ring_in is low, drives the handover devices, about 30 fF
XIB3N rlow rck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ high while ring_in is low, drives the handover devices, about 30 fF

* DIVIDE BY 8
* Three ripple toggles count down, so the all-low state is the eighth cycle and also the
* cleared state. The outputs are cleared while the ring is held for REF.
XD1P1 d1_s1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ toggles at the ring rate, up to 1.3 times the top band
XD1P2 d1_x ck d1_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, sized up to match the one NMOS
XD1N1 d1_x q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD1P3 d1_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within half a cycle at 1.3 times the top band
XD1N2 d1_y d1_x d1_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XD1N3 d1_s2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XD1P4 q1 d1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
XD1N4 q1 ck d1_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XD1N5 d1_s3 d1_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XD1C q1 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the floating output while the clock is low
XD2P1 d2_s1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same cell as the first stage
XD2P2 d2_x q1 d2_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, sized up to match the one NMOS
XD2N1 d2_x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD2P3 d2_y q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within half a cycle at 1.3 times the top band
XD2N2 d2_y d2_x d2_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XD2N3 d2_s2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XD2P4 q2 d2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
XD2N4 q2 q1 d2_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XD2N5 d2_s3 d2_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XD2C q2 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the floating output while the clock is low
XD3P1 d3_s1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same cell as the first stage
XD3P2 d3_x q2 d3_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, sized up to match the one NMOS
XD3N1 d3_x q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD3P3 d3_y q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within half a cycle at 1.3 times the top band
XD3N2 d3_y d3_x d3_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XD3N3 d3_s2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XD3P4 q3 d3_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
XD3N4 q3 q2 d3_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XD3N5 d3_s3 d3_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XD3C q3 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the floating output while the clock is low
XDC1P dcn q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on the last toggle
XDC1N dcn q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the last toggle
XDC2P div_clk dcn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic's input cell and its route
XDC2N div_clk dcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic's input cell and its route

* EIGHTH-CYCLE DECODE
XS7P1 s7a q3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series, sized up
XS7P2 s7b q2 s7a vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series, sized up
XS7P3 s7 q1 s7b vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ q1 switches last on the way into the eighth cycle, so it sits next to the output
XS7N1 s7 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XS7N2 s7 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XS7N3 s7 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SELECT WINDOW
* pn falls at the rise of ring_in that opens the low half of the eighth cycle and rises at
* the next rise of ring_in. It starts the timeout, which runs out only when the ring is
* held for a REF edge that does not come, and w gates the handover latch.
XPP1 p_s1 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ samples the decode on the rise of ring_in
XPP2 p_x rck p_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, sized up to match the one NMOS
XPN1 p_x s7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPP3 p_y rck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within half a cycle at 1.3 times the top band
XPN2 p_y p_x p_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XPN3 p_s2 rck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XPP4 pn p_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
XPN4 pn rck p_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XPN5 p_s3 p_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XW1P wa pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the timeout resistor
XW1N wa pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the timeout resistor
XRW wa wb vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ with the capacitor below sets the timeout
XCW wb vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ timeout capacitor
XWR wb pn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ empties the capacitor as soon as the window closes
XW2P wc wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, switches once a frame
XW2N wc wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, switches once a frame
XW3P pdel wc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XW3N pdel wc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWNP1 wna pdel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR2, two in series
XWNP2 w pn wna vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR2, pn switches last and sits next to the output
XWNN1 w pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWNN2 w pdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* HANDOVER
* Once ring_out is high after the injected edge and ring_in is low, both mux branches agree,
* so sel can end at once. The handover term pulls sel low directly, and doneb then cuts the
* window's branch of seln until pn rises, because the term itself ends when ring_in rises
* again.
XDNP1 dna done vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI31, done in series with the three
XDNP2 doneb ck dna vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI31
XDNP3 doneb rlow dna vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI31
XDNP4 doneb w dna vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ AOI31
XDNN1 doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the latch
XDNN2 doneb ck dnb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI31 stack
XDNN3 dnb rlow dnc vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI31 stack
XDNN4 dnc w vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI31 stack, the latch is set only inside the window
XDLP1 dla doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XDLP2 done pn dla vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XDLN1 done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDLN2 done pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* STOP WINDOW
* ste is set once ring_tap has fallen inside the window, half a ring period before the
* stop_raw edge that it lets through and well after stop_raw has fallen, and it clears
* when the window closes.
XTSP1 tsa pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2, two in series
XTSP2 tset ring_tap tsa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2
XTSN1 tset pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTSN2 tset ring_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEP1 se_a steb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XSEP2 ste pn se_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XSEN1 ste steb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEN2 ste pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEP3 se_b ste vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XSEP4 steb tset se_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XSEN3 steb ste vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSEN4 steb tset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the latch against its own pull-up

* REF WINDOW IN THE STEP CALIBRATION
* With inj_en low STOP is taken from a latch of its own, cwe, and ste does not open the STOP
* gate, so the lock's ste, tset and pn keep their own loads and timing. stop_arm (tsel low)
* follows REF (refok low) only while rtap is high, and its keeper takes it to a rail once
* ring_tap falls. A REF edge late in the high half of ring_tap then opens the window in that
* cycle or cleanly in the next one. ctset sets cwe at that fall of ring_tap, half a ring period
* before the stop_raw edge that it lets through. stop_done is set by cwe once rlow has risen
* after the passed edge, ends stop_arm and arms stop_clear, which rises with ring_in, clears
* cwe and then holds. REF low with stop_clear high resets stop_done. rtap is ring_tap through
* a pass gate that is off in lock, so that the lock's ring_tap carries little more load, and
* inj_en high holds ctset low and cwe clear.
XIJP1 injn inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest load on inj_en, whose timing decides the first arming
XIJN1 injn inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest load on inj_en
XIJP2 injp injn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pass gate and rtap's hold
XIJN2 injp injn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRTN rtap injn ring_tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, minimum so that ring_tap sees little junction in lock
XRTP rtap injp ring_tap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, minimum
XRTL rtap injp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds rtap low in lock
XRIP rtapn rtap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRIN rtapn rtap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRWP refw refok vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast rise at REF, small load on refok
XRWN refw refok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWN1 tsel refw wn_a vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ opens the window, three in series, refw switches last and sits next to tsel
XWN2 wn_a rtap wn_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ only while ring_tap is high
XWN3 wn_b stop_doneb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ not after the passed edge
XWP1 wp_a rtapn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ closes the window while ring_tap is high
XWP2 tsel refw wp_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ with REF low
XWP3 tsel stop_doneb wp_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ or once stop_done is set
XWKP tselb tsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWKN tselb tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWFP tsel tselb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper while ring_tap is low
XWFN tsel tselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XCTP1 ct_a tsel vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR3, three in series, sized up
XCTP2 ct_b inj_en ct_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR3, static during the calibration
XCTP3 ctset rtap ct_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR3, rtap switches last and sits next to the output
XCTN1 ctset tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCTN2 ctset inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds ctset low in lock
XCTN3 ctset rtap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCWP1 cw_a cweb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR3 of the latch, three in series, sized up
XCWP2 cw_b inj_en cw_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR3 of the latch
XCWP3 cwe stop_clear cw_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR3 of the latch
XCWN1 cwe cweb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCWN2 cwe inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds cwe clear in lock
XCWN3 cwe stop_clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the latch after the passed edge
XCBP1 cb_a cwe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XCBP2 cweb ctset cb_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 of the latch
XCBN1 cweb cwe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCBN2 cweb ctset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the latch against its own pull-up
XDSN1 stop_doneb rlow ds_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set stack, minimum load on rlow
XDSN2 ds_a cwe ds_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set stack, minimum load on cwe
XDSN3 ds_b injn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set stack, overrides the weak pull-up
XDRN1 stop_done refok ds_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset stack, minimum load on refok
XDRN2 ds_c stop_clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset stack, overrides the long-channel pull-up
XDIP stop_done stop_doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, so that the reset stack wins
XDIN stop_done stop_doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDKP stop_doneb stop_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the set stack overrides it
XDKN stop_doneb stop_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XSCP1 sc_a stop_doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XSCP2 stop_clear rlow sc_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on rlow
XSCN stop_clear stop_doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* INJECTION ARMING
* lowok records at the fall of ring_in that REF was low, and arm is taken at the next rise
* of ring_in only if REF is still low, so REF and ring_in have both been low for a ring
* half period. arm then holds itself until inj_en falls. hn stays high until the first
* ring_out rise after arming, which can only be the injected REF edge.
* refok is high only while both refp and the held-back refd are low.
XROP1 roa refp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XROP2 refok refd roa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XRON1 refok refp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRON2 refok refd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLP1 l_s1 refok vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ samples refok on the fall of ring_in
XLP2 l_x rlow l_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, sized up to match the one NMOS
XLN1 l_x refok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLP3 l_y rlow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within half a cycle at 1.3 times the top band
XLN2 l_y l_x l_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XLN3 l_s2 rlow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XLP4 lowokn l_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
XLN4 lowokn rlow l_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XLN5 l_s3 l_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XLOP lowok lowokn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XLON lowok lowokn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAMP1 ama arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI pull-up, arm in series with the REF pair
XAMP2 armd refok ama vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI pull-up
XAMP3 armd lowok ama vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI pull-up
XAMP4 armd inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAMN1 armd inj_en amb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI pull-down
XAMN2 amb arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI pull-down
XAMN3 amb refok amc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI pull-down, REF pair in series
XAMN4 amc lowok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI pull-down, REF pair in series
XAP1 a_s1 armd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ samples inj_en and REF on the rise of ring_in
XAP2 a_x rck a_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, sized up to match the one NMOS
XAN1 a_x armd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAP3 a_y rck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within half a cycle at 1.3 times the top band
XAN2 a_y a_x a_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XAN3 a_s2 rck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XAP4 arm a_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
XAN4 arm rck a_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XAN5 a_s3 a_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XHP1 h_s1 arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ samples arm on the rise of ring_out
XHP2 h_x ck h_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, sized up to match the one NMOS
XHN1 h_x arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XHP3 h_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges within half a cycle at 1.3 times the top band
XHN2 h_y h_x h_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XHN3 h_s2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XHP4 hn h_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
XHN4 hn ck h_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XHN5 h_s3 h_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack
XHDP1 holdn arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XHDP2 holdn hn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XHDN1 holdn arm hda vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XHDN2 hda hn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* The clear ends at the REF edge, well before the injected ring_out rise reaches the divider.
XCLP1 cla holdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, drives three clear devices
XCLP2 clr refp cla vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
XCLN1 clr holdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCLN2 clr refp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SELECT
* seln is low while inj_en and arm are high and either the hold is on or the decode is in
* the eighth cycle and neither the handover nor the timeout has closed the window. seln
* settles before ring_in rises, and the output stage then raises sel from rckn.
XWKP1 wka pdel vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR2, two in series
XWKP2 wok done wka vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR2
XWKN1 wok pdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWKN2 wok done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSLN3 seln hn sla vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starts sel at arming
XSLN4 seln s7 slx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth cycle, switches last and sits next to seln
XSLN5 slx wok sla vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the window after the handover or the timeout
XSLN2 sla arm slb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static during a frame
XSLN1 slb inj_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static during a frame
XSLP1 seln inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input
XSLP2 seln arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input
XSLP3 slc hn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series with the window pair
XSLP4 seln s7 slc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ window pair
XSLP5 seln wok slc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ raises seln after the handover or the timeout
XSOP1 soa seln vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two in series for the rise of sel into about 50 fF
XSOP2 sel rckn soa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ raises sel one gate after ring_in rises
XSOP3 sel ckh soa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds sel high once ring_in has fallen and while the ring waits for REF
XSON1 sel seln vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends sel at the timeout or when inj_en falls
XSON2 sel ckh sob vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ handover, ckh rises last in lock and sits next to the output
XSON3 sob rckn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ handover

* CALIBRATION TIE
XCT1P caln cal_tie vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XCT1N caln cal_tie vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* START AND STOP
* Both paths are the same NAND2 and output inverter, with the edge on the upper device.
* STOP opens on ste with inj_en high, on the REF window's cwe, or on cal_tie, and START is
* held open, so each passes one edge a frame whether inj_en is high or low.
XSENP1 sp_e steb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stop enable: ste with inj_en, two in series, sized up
XSENP2 spen injn sp_e vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stop enable: ste passes only with inj_en high
XSENP3 spen caln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stop enable: cal_tie
XSENP4 spen cweb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stop enable: the REF window's latch
XSENN1 spen steb sena vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, sized up
XSENN2 spen injn sena vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel with steb's device
XSENN3 sena caln senb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, sized up
XSENN4 senb cweb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, sized up
XSPGP1 spg stop_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 gate
XSPGP2 spg spen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 gate
XSPGN1 spg stop_raw sp4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge input on the upper device
XSPGN2 sp4 spen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable on the lower device
XSPOP stop spg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the TDC input and its route, about 10 fF
XSPON stop spg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the TDC input and its route, about 10 fF
XSTGP1 stg start_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 gate
XSTGP2 stg vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 gate
XSTGN1 stg start_raw st4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge input on the upper device
XSTGN2 st4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable on the lower device
XSTOP start stg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the TDC input and its route, about 10 fF
XSTON start stg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the TDC input and its route, about 10 fF

* WIRE LOADS
Cw_refn refn vss 1f
Cw_refp refp vss 1f
Cw_rd1 rd1 vss 1f
Cw_refd refd vss 1f
Cw_rdn rdn vss 1f
Cw_rt1 rt1 vss 1f
Cw_rt2 rt2 vss 1f
Cw_rt3 rt3 vss 1f
Cw_rt4 rt4 vss 1f
Cw_rt5 rt5 vss 1f
Cw_rt6 rt6 vss 1f
Cw_rt7 rt7 vss 1f
Cw_rt8 rt8 vss 1f
Cw_rt9 rt9 vss 1f
Cw_rtd rtd vss 1f
Cw_cr1 cr1 vss 1f
Cw_cr2 cr2 vss 1f
Cw_cr3 cr3 vss 1f
Cw_dt1 dt1 vss 1f
Cw_dt2 dt2 vss 1f
Cw_dt3 dt3 vss 1f
Cw_dt4 dt4 vss 1f
Cw_dt5 dt5 vss 1f
Cw_dt6 dt6 vss 1f
Cw_dt7 dt7 vss 1f
Cw_ckn ckn vss 1f
Cw_ck ck vss 1f
Cw_ckh ckh vss 1f
Cw_rckn rckn vss 1f
Cw_rck rck vss 1f
Cw_rlow rlow vss 1f
Cw_d1_x d1_x vss 1f
Cw_d1_y d1_y vss 1f
Cw_q1 q1 vss 1f
Cw_d2_x d2_x vss 1f
Cw_d2_y d2_y vss 1f
Cw_q2 q2 vss 1f
Cw_d3_x d3_x vss 1f
Cw_d3_y d3_y vss 1f
Cw_q3 q3 vss 1f
Cw_dcn dcn vss 1f
Cw_s7 s7 vss 1f
Cw_p_x p_x vss 1f
Cw_p_y p_y vss 1f
Cw_wa wa vss 1f
Cw_wb wb vss 1f
Cw_wc wc vss 1f
Cw_pdel pdel vss 1f
Cw_pn pn vss 1f
Cw_w w vss 1f
Cw_doneb doneb vss 1f
Cw_done done vss 1f
Cw_dnb dnb vss 1f
Cw_dnc dnc vss 1f
Cw_tset tset vss 1f
Cw_ste ste vss 1f
Cw_steb steb vss 1f
Cw_tsel tsel vss 1f
Cw_tselb tselb vss 1f
Cw_ctset ctset vss 1f
Cw_cwe cwe vss 1f
Cw_cweb cweb vss 1f
Cw_injn injn vss 1f
Cw_injp injp vss 1f
Cw_rtap rtap vss 1f
Cw_rtapn rtapn vss 1f
Cw_refw refw vss 1f
Cw_stop_done stop_done vss 1f
Cw_stop_doneb stop_doneb vss 1f
Cw_stop_clear stop_clear vss 1f
Cw_l_x l_x vss 1f
Cw_l_y l_y vss 1f
Cw_a_x a_x vss 1f
Cw_a_y a_y vss 1f
Cw_h_x h_x vss 1f
Cw_h_y h_y vss 1f
Cw_refok refok vss 1f
Cw_lowokn lowokn vss 1f
Cw_lowok lowok vss 1f
Cw_armd armd vss 1f
Cw_arm arm vss 1f
Cw_hn hn vss 1f
Cw_holdn holdn vss 1f
Cw_clr clr vss 1f
Cw_seln seln vss 1f
Cw_wok wok vss 1f
Cw_caln caln vss 1f
Cw_spg spg vss 1f
Cw_stg stg vss 1f
Cw_spen spen vss 1f
.ends
