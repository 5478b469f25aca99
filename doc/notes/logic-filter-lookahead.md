# The TDC code's path into the filter

The filter must take each frame's code at the clk_ref edge that follows the TDC's retiming edge,
because a DAC update one frame later would lift the loop bandwidth out of its row. The TDC's code
reaches the block's pins only about 0.4 ns before clk_ref (clk_ref comes at least 1.2 ns after
clk_rt, and the retiming flop takes 0.8 ns). The first filter decoded the thermometer by counting
ones, multiplied by Ki and added into the accumulator between those two edges, a path of about
9.6 ns at the slow Liberty corner in the flow's final layout (doc/notes/flow-tdc-code-path.md).

The filter now forms all nine possible next values of the accumulator (acc plus Ki times -4 to
+4, each saturated) from acc during the frame, and the code only selects one. The select is a
search over the count of ones in which each thermometer bit steers one branch, so every bit of
tdc_q reaches the accumulator through one AND term and the selecting OR. For a clean thermometer
the pick equals the count of ones, so the loop's arithmetic is unchanged. A bubble moves the pick
by at most its own distance from the edge, where the count of ones moved by one.

The lock detector, the calibration and band tracking read the code from a register at the pins, a
frame after the filter. The calibration already waits four frames after every change, and the
lock detector's count starts and ends one frame later. Two unit tests of the detector's timing
(tests/test_logic.py) were moved by that frame.

| Netlist | Worst setup slack from tdc_q, slow Liberty, ideal clocks | Run |
|---|---|---|
| counting filter, ABC's adders | -11.33 ns | the flow's synthesis netlist (doc/notes/flow-tdc-code-path.md, attempt 2) |
| look-ahead filter | -3.46 ns | the flow's synthesis netlist at this change, OpenSTA with flow/mdll_ctrl.sdc |

With ideal clocks neither figure counts the clock tree's latency at the capturing flops (about
1.5 ns at slow in the flow), nor the flow's resizing of the weak gates that synthesis left on the
path (an a2111oi_0 takes 1.44 ns of the 3.56). The flow's own figure comes from its bench in CI.
The logic bench (13 cases), the reset test and the unit tests pass at this change.

The look-ahead still missed setup in the flow by 1.76 ns at slow and 0.26 ns at fast, and has
given way to a capture register and nine registered sums (doc/notes/logic-capture-register.md).
The pick and the saturating sums are unchanged.
