.subckt ring_osc ref_inj sel cal_tie iring b0 b1 b2 b3 b4 b5 out ring_in ring_tap start_raw stop_raw vdd vss

* STARVING BIAS
XND iring iring vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for iring, 1:4 to every NMOS starving device so that a DAC step settles within a few ns
XNM vpb iring vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies iring 1:1 into the PMOS diode
XPD vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS diode, 1:4 to every PMOS starving device, so that rise and fall currents match

* STAGES 1 TO 4
XPS1 ps1 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS starving device, wide so that starving stays light
XPI1 n1 out ps1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input PMOS, twice the NMOS for equal edges
XNI1 n1 out ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input NMOS, minimum L for the top band's speed
XNS1 ns1 iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NMOS starving device, L above minimum for flicker noise

XPS2 ps2 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS starving device, wide so that starving stays light
XPI2 n2 n1 ps2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input PMOS, twice the NMOS for equal edges
XNI2 n2 n1 ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input NMOS, minimum L for the top band's speed
XNS2 ns2 iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NMOS starving device, L above minimum for flicker noise

XPS3 ps3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS starving device, wide so that starving stays light
XPI3 n3 n2 ps3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input PMOS, twice the NMOS for equal edges
XNI3 n3 n2 ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input NMOS, minimum L for the top band's speed
XNS3 ns3 iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NMOS starving device, L above minimum for flicker noise

XPS4 ps4 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS starving device, wide so that starving stays light
XPI4 ring_in n3 ps4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input PMOS, twice the NMOS for equal edges
XNI4 ring_in n3 ns4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input NMOS, minimum L for the top band's speed
XNS4 ns4 iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NMOS starving device, L above minimum for flicker noise

* REFERENCE REPLICA OF STAGE 4
* refs is loaded as ring_in, so both mux inputs have the same slew in every band.
XPSR psR vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS starving device, wide so that starving stays light
XPIR refs ref_inj psR vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input PMOS, twice the NMOS for equal edges
XNIR refs ref_inj nsR vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input NMOS, minimum L for the top band's speed
XNSR nsR iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NMOS starving device, L above minimum for flicker noise

* STAGE 5, INJECTION MUX
* Branch a passes ring_in while sel is low, branch b passes refs while sel is high.
* The enables sit next to out, so a disabled branch shows out only its enable's junction.
XPS5a ps5a vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ starving device as stages 1 to 4
XPI5a pi5a ring_in ps5a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wider than stages 1 to 4, so that the three-device stack rises as fast as it falls
XPE5a out sel_buf pi5a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ enable, as wide as the input
XNE5a out selb ni5a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, twice the input
XNI5a ni5a ring_in ns5a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input as stages 1 to 4
XNS5a ns5a iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ starving device as stages 1 to 4

XPS5b ps5b vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ starving device as stages 1 to 4
XPI5b pi5b refs ps5b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wider than stages 1 to 4, so that the three-device stack rises as fast as it falls
XPE5b out selb pi5b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ enable, as wide as the input
XNE5b out sel_buf ni5b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, twice the input
XNI5b ni5b refs ns5b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input as stages 1 to 4
XNS5b ns5b iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ starving device as stages 1 to 4

* ENABLE DRIVERS
* Every enable gate hangs on one of two equal inverters, so the enabled PMOS sees the same
* holding device and the same kick from out in either branch. The replicas carry copies.
XPSEL selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 um of enable gates, so that branch a is back on a stage delay before ring_in moves
XNSEL selb sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS
XPSBF sel_buf selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the selb inverter
XNSBF sel_buf selb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the selb inverter
XPSBD vdd sel_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy gate, so that sel_buf carries what selb carries
XNSBD vss sel_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy gate

* SELECTORS
* Both replicas take their input through a transmission-gate selector, and
* cal_tie switches both to refs. The start selector has refs on both of its inputs.
XPCAL calb cal_tie vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, drives four selector gates
XNCAL calb cal_tie vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter
* The stop selector's normal input is narrower than the other three gates. Its extra delay, which only
* lock sees, makes up for two things that the tie cannot see: the injected cycle's own switching kicks
* iring and vpb and speeds branch b against the free cycles, and the stop replica is faster on ring_in's
* edge than on refs'.
XTNA_stop sstop calb ring_in vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 0.85 of the others, sets offset_at_out
XTPA_stop sstop cal_tie ring_in vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 0.85 of the others
XTNB_stop sstop cal_tie refs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate of the tie input
XTPB_stop sstop calb refs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate of the tie input
XTNA_start sstart calb refs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate of the normal input, its RC small against the stage's edge
XTPA_start sstart cal_tie refs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate of the normal input
XTNB_start sstart cal_tie refs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate of the tie input
XTPB_start sstart calb refs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate of the tie input
* ring_in gets the junctions of the two gates that refs carries beyond it
XTND1 vss vss ring_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy gate, off
XTPD1 vss vdd ring_in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy gate, off
XTND2 vss vss ring_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy gate, off
XTPD2 vss vdd ring_in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy gate, off

* MUX BRANCH REPLICAS
* Each replica is always enabled, and its enable gates hang on a copy of the mux's two enable
* inverters whose input is tied to the rail that selects its branch. Its output carries a working
* copy of the output buffer's first stage, and an NMOS gate for the part of div_sel's ring_out
* inverter that the NAND2 on start_raw and stop_raw does not match.
XPS5s ps5s vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ starving device as stages 1 to 4
XPI5s pi5s sstart ps5s vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input as in the mux
XPE5s start_raw start_selb pi5s vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ enable, on
XNE5s start_raw start_sel ni5s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, on
XNI5s ni5s sstart ns5s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input as in the mux
XNS5s ns5s iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ starving device as stages 1 to 4
XPEDs start_raw start_sel vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the other branch's enable, off
XNEDs start_raw start_selb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the other branch's enable, off
XPSELs start_selb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the selb inverter, input high
XNSELs start_selb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the selb inverter
XPSBFs start_sel start_selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the sel_buf inverter
XNSBFs start_sel start_selb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the sel_buf inverter
XPSBDs vdd start_sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the dummy gate on sel_buf
XNSBDs vss start_sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the dummy gate on sel_buf
XPLs start_ob start_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the output buffer's first stage
XNLs start_ob start_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the output buffer's first stage
XPL2s vdd start_ob vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ its load, the buffer's second stage
XNL2s vss start_ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its load
XNLDs vss start_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring_out inverter's NMOS less the NAND2's

XPS5p ps5p vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ starving device as stages 1 to 4
XPI5p pi5p sstop ps5p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input as in the mux
XPE5p stop_raw stop_sel pi5p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ enable, on
XNE5p stop_raw stop_selb ni5p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, on
XNI5p ni5p sstop ns5p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input as in the mux
XNS5p ns5p iring vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ starving device as stages 1 to 4
XPEDp stop_raw stop_selb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the other branch's enable, off
XNEDp stop_raw stop_sel vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the other branch's enable, off
XPSELp stop_selb vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the selb inverter, input low
XNSELp stop_selb vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the selb inverter
XPSBFp stop_sel stop_selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the sel_buf inverter
XNSBFp stop_sel stop_selb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the sel_buf inverter
XPSBDp vdd stop_sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the dummy gate on sel_buf
XNSBDp vss stop_sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the dummy gate on sel_buf
XPLp stop_ob stop_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the output buffer's first stage
XNLp stop_ob stop_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the output buffer's first stage
XPL2p vdd stop_ob vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ its load, the buffer's second stage
XNL2p vss stop_ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its load
XNLDp vss stop_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring_out inverter's NMOS less the NAND2's

* REFS DUMMY FOR THE DIVIDER'S INPUT ON RING_IN
XPDR vdd refs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the divider's first ring_in inverter
XNDR vss refs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the divider's first ring_in inverter

* RING TAP
XPT1 tapn n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a small load on stage 2
XNT1 tapn n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a small load on stage 2
XPT2 ring_tap tapn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the divider's input and its route
XNT2 ring_tap tapn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the divider's input and its route

* BAND SWITCH DRIVERS
* A band bit that is low connects its capacitors, so that band 63 is the fastest.
XPB0 bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives at most six switch gates
XNB0 bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives at most six switch gates
XPB1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives at most six switch gates
XNB1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives at most six switch gates
XPB2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives at most six switch gates
XNB2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives at most six switch gates
XPB3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives at most six switch gates
XNB3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives at most six switch gates
XPB4 bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives at most six switch gates
XNB4 bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives at most six switch gates
XPB5 bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives at most six switch gates
XNB5 bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives at most six switch gates

* BAND CAPACITORS
* One unit is a MIM capacitor of 1.55 um by 1.55 um. Bit j puts 2^j units on stages 1 to 4
* and on refs, bits 0 and 1 on one and two stages only.
XC1_0_0 n1 c1_0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW1_0 c1_0 bn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC1_1_0 n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW1_1 c1_1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC2_1_0 n2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW2_1 c2_1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC1_2_0 n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW1_2 c1_2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC2_2_0 n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW2_2 c2_2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC3_2_0 n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW3_2 c3_2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC4_2_0 ring_in c4_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW4_2 c4_2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC5_2_0 refs c5_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW5_2 c5_2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC1_3_0 n1 c1_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_3_1 n1 c1_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW1_3 c1_3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC2_3_0 n2 c2_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_3_1 n2 c2_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW2_3 c2_3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC3_3_0 n3 c3_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_3_1 n3 c3_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW3_3 c3_3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC4_3_0 ring_in c4_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_3_1 ring_in c4_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW4_3 c4_3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC5_3_0 refs c5_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_3_1 refs c5_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW5_3 c5_3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC1_4_0 n1 c1_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_4_1 n1 c1_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_4_2 n1 c1_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_4_3 n1 c1_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW1_4 c1_4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC2_4_0 n2 c2_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_4_1 n2 c2_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_4_2 n2 c2_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_4_3 n2 c2_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW2_4 c2_4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC3_4_0 n3 c3_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_4_1 n3 c3_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_4_2 n3 c3_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_4_3 n3 c3_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW3_4 c3_4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC4_4_0 ring_in c4_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_4_1 ring_in c4_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_4_2 ring_in c4_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_4_3 ring_in c4_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW4_4 c4_4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC5_4_0 refs c5_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_4_1 refs c5_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_4_2 refs c5_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_4_3 refs c5_4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW5_4 c5_4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC1_5_0 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_5_1 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_5_2 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_5_3 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_5_4 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_5_5 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_5_6 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC1_5_7 n1 c1_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW1_5 c1_5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC2_5_0 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_5_1 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_5_2 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_5_3 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_5_4 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_5_5 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_5_6 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC2_5_7 n2 c2_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW2_5 c2_5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC3_5_0 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_5_1 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_5_2 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_5_3 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_5_4 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_5_5 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_5_6 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC3_5_7 n3 c3_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW3_5 c3_5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC4_5_0 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_5_1 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_5_2 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_5_3 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_5_4 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_5_5 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_5_6 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC4_5_7 ring_in c4_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW4_5 c4_5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small
XC5_5_0 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_5_1 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_5_2 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_5_3 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_5_4 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_5_5 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_5_6 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XC5_5_7 refs c5_5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ band unit
XSW5_5 c5_5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit keeps the switch RC near 5 ps and its off load small

* WIRE LOADS
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
Cw_n3 n3 vss 2f
Cw_refs refs vss 4f
Cw_sstart sstart vss 2f
Cw_sstop sstop vss 2f
Cw_tapn tapn vss 1f
Cw_iring iring vss 4f
Cw_vpb vpb vss 4f
Cw_selb selb vss 1f
Cw_sel_buf sel_buf vss 1f
Cw_start_ob start_ob vss 1f
Cw_stop_ob stop_ob vss 1f
Cw_calb calb vss 2f
Cw_bn0 bn0 vss 2f
Cw_bn1 bn1 vss 2f
Cw_bn2 bn2 vss 2f
Cw_bn3 bn3 vss 2f
Cw_bn4 bn4 vss 2f
Cw_bn5 bn5 vss 2f
.ends ring_osc
