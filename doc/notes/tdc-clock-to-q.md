# Retiming flops' clock-to-q

The logic's constraints (flow/mdll_ctrl.sdc) launch tdc_q and tdc_cal 0.8 ns after clk_rt, an
assumed figure. The tdc bench now measures it on its nominal run at every corner.

Each q drives the input of a kit sky130_fd_sc_hd__buf_1, as in the loop deck, where the logic's
input buffers read the TDC. One transient runs three retimed frames, far below, far above and far
below every threshold (D = -150, +150 and -150 ps), so every output rises once and falls at
least once. The delay runs from clk_rt's rise at the TDC's pin to the output's crossing, both at
half the corner's supply, and the bench prints the worst over the nine outputs and both
directions as retime_cq_ns.

The frames are 6 ns apart. At the bench's usual 2.8 ns the stop line had not finished its re-arm
at ss_hot when the third frame's stop edge arrived, so that edge never reached a0 and the run
failed (tdc-frame-memory.md).

| Corner | Rising (ns) | Falling (ns) | retime_cq_ns |
|---|---|---|---|
| tt | 0.325 | 0.310 to 0.311 | 0.325 |
| ss_hot | 0.414 to 0.420 | 0.399 to 0.401 | 0.420 |
| ff_cold | 0.254 | 0.246 to 0.247 | 0.254 |

These come from the extracted TDC at nominal devices (tdc bench, `signoff sim
signoff/gemline.toml tdc`, commit 5a1b268: tt in build/sim/tdc_tt_final, ss_hot in
build/sim/tdc_ss, ff_cold in build/sim/tdc_ff). The nine flops share one clock buffer and one
design, so the outputs differ by 6 ps at most. The worst, 0.42 ns at ss_hot, is about half the
0.8 ns that the constraints assume. The clock-to-q frames cost 7.1 to 7.9 CPU-s of a nominal run.
