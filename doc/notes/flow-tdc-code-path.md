# The TDC code can't reach the accumulator in the same frame

The TDC's retiming flop launches tdc_q and tdc_cal on clk_rt, and clk_ref
follows clk_rt by 1.2 ns at least. With the flop's clock-to-q of 0.8 ns
(the tdc bench samples q 0.8 ns after clk_rt) the code arrives 0.4 ns before
clk_ref at the block's pin. The SDC sets it as an input delay of 12.4 ns
(max) and 9.6 ns (min) against clk_ref at the pin, so the clock tree's own
latency is counted in the path's favour.

Every path from tdc_q to a register goes through the decode in tdc_code, and
the worst ones go on through the Ki product and the saturating add of
loop_filter into filter.acc. No setting of the flow closes them:

| Attempt | Change | Slow (ns) | Fast (ns) | Run |
|---|---|---|---|---|
| 1 | stock flow, the kit's adder map | -13.50 | -3.62 | first flow run, final layout, flow bench timing |
| 2 | adders built by ABC (`ADDER_MAP_FILE` empty) | -11.33 | | synthesis netlist alone, ideal clocks, OpenSTA |
| 3 | as 2, through the whole flow | -8.10 | -2.25 | second flow run, final layout, flow bench timing |
| 4 | as 3, repair only after the tree | -8.36 | -2.25 | third flow run through signoff sim, final layout |

On the synthesis netlist alone the kit's adder map gave -17.07 ns at slow,
against -11.33 ns without it.

In the second run the path from tdc_q[4] to filter.acc[1] takes 9.61 ns from
the pin to the flop at slow and 3.06 ns at fast, against clock latencies of
1.49 and 0.58 ns at the capturing flop. At the slow corner clk_ref would have
to follow clk_rt by 9.3 ns, at the fast corner by 3.5 ns.

A register can take the code only if nothing stands between the pin and its
D input, so this needs a change in the RTL (or a later clk_ref), and we have
passed it on as a request. Until then the flow's setup rows fail at both
corners on these paths. The other paths miss by less than 1 ns at the slow
corner and meet at the fast one (flow-design.md).
