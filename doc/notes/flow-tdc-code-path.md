# The TDC code reaches the accumulator late

The TDC's retiming flop launches tdc_q and tdc_cal on clk_rt, and clk_ref
follows clk_rt by 1.2 ns at least. With the flop's clock-to-q of 0.8 ns
(the tdc bench samples q 0.8 ns after clk_rt) the code arrives 0.4 ns before
clk_ref at the block's pin. The SDC sets it as an input delay of 12.4 ns
(max) and 9.6 ns (min) against clk_ref at the pin, so the clock tree's own
latency is counted in the path's favour.

In the first filter every path from tdc_q to a register went through the
decode in tdc_code, and the worst ones went on through the Ki product and the
saturating add of loop_filter into filter.acc. No setting of the flow closed
them:

| Attempt | Change | Slow (ns) | Fast (ns) | Run |
|---|---|---|---|---|
| 1 | stock flow, the kit's adder map | -13.50 | -3.62 | first flow run, final layout, flow bench timing |
| 2 | adders built by ABC (`ADDER_MAP_FILE` empty) | -11.33 | | synthesis netlist alone, ideal clocks, OpenSTA |
| 3 | as 2, through the whole flow | -8.10 | -2.25 | second flow run, final layout, flow bench timing |
| 4 | as 3, repair only after the tree | -8.36 | -2.25 | third flow run through signoff sim, final layout |
| 5 | look-ahead filter in the RTL (commit 47c8e0c), flow of commit aefe3ff | -1.86 | -0.22 | fifth flow run, `signoff sim signoff/gemline.toml flow` |

On the synthesis netlist alone the kit's adder map gave -17.07 ns at slow,
against -11.33 ns without it.

In the second run the path from tdc_q[4] to filter.acc[1] takes 9.61 ns from
the pin to the flop at slow and 3.06 ns at fast, against clock latencies of
1.49 and 0.58 ns at the capturing flop. At the slow corner clk_ref would have
to follow clk_rt by 9.3 ns, at the fast corner by 3.5 ns.

The RTL's owner then changed the filter so that the nine possible next values
of the accumulator are formed during the frame and the code only selects one
(doc/notes/logic-filter-lookahead.md). In the fifth run the worst path at slow
runs from tdc_q[4] through the input buffer, an and3b select term and two
fanout buffers, then seven more gates, into filter.acc[2]. It takes 3.15 ns
from the pin at slow, and the worst one at fast (tdc_q[3] into filter.acc[3])
0.97 ns, against capture latencies of 1.28 and 0.50 ns. Every other path meets at the
fast corner, and at the slow corner only dac[5] misses its 4 ns output budget,
by 0.06 ns (flow-design.md).

What is left is about 1.9 ns at slow and 0.25 ns at fast. The SDC takes the
specification's 1.2 ns between clk_rt and clk_ref at both corners, while the
divsel bench gives 3.19 ns at ss_hot and 1.31 ns at ff_cold (schematic).
With those separations the slow paths would meet by about 0.1 ns and the
fast ones would still miss by about 0.1 ns. Closing them needs either a
per-corner minimum for that separation (3.1 ns at the slow corner and 1.5 ns
at the fast one would do), a faster TDC retiming flop than the 0.8 ns that
the SDC assumes at both corners, or a shorter select in the RTL. We have
passed these on as requests. Until then the flow's setup rows fail on these
paths alone.

The code now goes only into a capture register on clk_ref, and the filter's
registered sums are selected by it within the frame
(doc/notes/logic-capture-register.md). From the third flow run on that design
the paths from tdc_q and tdc_cal meet by 0.99 ns at the slow corner and
0.62 ns at the fast one, with rt_to_ref of 1.2 ns and retime_cq of 0.8 ns
(flow-dac-tap.md).
