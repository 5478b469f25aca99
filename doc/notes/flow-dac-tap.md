# Where the DAC tap must sit

The dac and band words are taken at the DAC by kit flops (sky130_fd_sc_hd__dfxtp_1) clocked by a
tap of div_sel's REF buffer that comes after clk_ref. flow/mdll_ctrl.sdc counts that tap as
`dac_tap` after clk_ref at this block's pin, the least over corners, and the words must settle one
setup time of the kit flop before it (`dac_setup`, 0.3 ns, the larger of its rise and fall setup
at the slow Liberty corner for slews near 0.2 ns). The other analog outputs keep their 4 ns.

## Runs

Each run is the flow bench through `signoff sim signoff/gemline.toml flow --corner tt --out
build/sim/NAME` (logic flow, layout), with the capture register of
doc/notes/logic-capture-register.md.

| Run | Commit | dac_tap (ns) | Change | Worst DAC path, slow (ns) | setup_slow (ns) | hold_slow (ns) | setup_fast (ns) | hold_fast (ns) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| flow1 | 8dcdab3 | 1.8 | first run | arrival 5.07, slack -3.67 | -3.668 | 0.339 | -0.283 | 0.105 | 16.7 |
| flow2 | 9916755 | 3.5 | plain resets on the DAC path | arrival 4.69, slack -1.59 | -1.589 | -0.149 | 0.623 | 0.007 | 14.8 |
| flow3 | e44b9a9 | 5.2 | hold margin 0.3 ns | arrival 5.03, slack -0.23 | -0.231 | 0.090 | 0.618 | 0.093 | 16.1 |
| flow4 | c303ca8 | 5.6 | | arrival 5.02, slack 0.18 | 0.184 | 0.158 | 0.620 | 0.120 | 17.2 |

The CPU column is the user and system time of the whole `signoff sim` call. The fast corner's DAC
path met in every run once its flops had plain resets. At the slow corner the path from clk_ref
at the pin to dac in flow3 was:

| Stage | ns |
|---|---|
| clock tree to word_held, with two delay buffers at its root | 1.43 |
| word_held clock to Q (dfrtp_1) | 0.84 |
| buffer, pick (and3b) | 0.73 |
| 9-way AND-OR of the sums, output mux | 1.36 |
| two output buffers | 0.67 |
| arrival at dac[1] | 5.03 |

With the setup of 0.3 ns, the clock uncertainty of 0.1 ns and 0.1 ns of margin, setup at the
slow corner closes from a tap of about 5.5 ns. The SDC sets 5.6 ns, and flow4 met every row with
it: the DAC path by 0.18 ns at slow (dac[0], arrival 5.02 ns) and by 1.55 ns at fast, so the least
tap with 0.1 ns of margin is 5.52 ns on that layout, and the slow corner binds. The arrival moved
by 0.3 ns between runs of the same RTL as placement and the repair changed, which the margin must
cover. The analog tap must therefore come at least 5.5 ns after clk_ref at this block's pin over
every corner, far from the 2 ns that the plan assumed, and the loop's latency grows by that much.

## Failures met

- A 1.8 ns tap is shorter than the clock tree's own latency at the slow corner (1.44 ns) and a
  flop's clock to Q, so no logic fits. The repair after the tree stopped at -4.76 ns in flow1.
- The flops on the DAC path reset to ones (word_held to 0x00F, the sums to 32 and half an LSB,
  band search's DAC code to 32) became dfstp cells, whose clock to Q took 1.34 ns at slow. They
  now reset to zero (the sums held less their reset value), and take 0.81 to 0.84 ns.
- CTS balances the ungated registers against the clock gates' branches with two delay buffers
  at the root (0.45 ns at slow). `-delay_buffer_derate 0` in CTS_ARGS left them in place (flow2,
  the CTS log still reports four delay buffers on clk_ref), so the setting was dropped again.
- In flow2 the reset's removal check at one band search register missed by 0.149 ns at slow
  after routing, although the repair after the tree had met it with its 0.15 ns margin. The
  margin is now 0.3 ns (flow/config.mk), and flow3 met it by 0.090 ns.
