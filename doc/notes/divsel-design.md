# div_sel on the mux-branch replicas

div_sel buffers REF, holds it back and hands it to ring_osc as ref_inj, divides ring_out by eight,
raises sel for the injected edge and gates the replicas' start_raw and stop_raw onto the TDC. The
TDC now compares the two edges at the injection point itself, so the calibration tie sits ahead of
both replicas in ring_osc and div_sel only passes their edges through two identical NAND2 gates.

In lock, the decode of the divider's all-low state settles seln before ring_in rises in the eighth
cycle, and the sel stage then raises sel one inverter after ring_in (rckn). sel falls at the
handover, as soon as ring_out is high after the injected edge while ring_in is low, because from
then on both mux branches drive out the same way. A latch (done) keeps the window shut until the
next rise of ring_in. The STOP gate opens once ring_tap has fallen inside the window, half a ring
period before the stop_raw edge that the injected edge replaces, and cal_tie forces it open. START
is always open, since start_raw rises once a frame.

Arming waits for REF to be low at a fall of ring_in and still low at the next rise. From then sel
holds the ring until REF comes and the divider is cleared. ref_inj is held back behind the REF copy
that the arming flop sees, by more than the arming path plus the mux's selb lag. If REF never comes,
a timeout from the window's start ends sel (3.6 ns at tt).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref | in | REF from the pad buffer |
| ring_out, ring_in | in | stage 5 (mux) and stage 4 outputs of the ring |
| ring_tap | in | buffered stage 2 output, same polarity as ring_out |
| start_raw, stop_raw | in | outputs of the mux-branch replicas (branch b from refs, branch a from ring_in) |
| inj_en, cal_tie | in | logic controls, high to inject and high to calibrate |
| sel | out | high selects branch b (REF) in the mux |
| ref_inj | out | REF after the buffer and the hold-back, REF's polarity |
| start, stop | out | TDC inputs, rising edges |
| div_clk | out | ring_out divided by eight |
| clk_rt, clk_ref | out | retiming clock, timed from start, and the logic's clock after it |
| clk_dac | out | clock of the code register at the DAC, continued from clk_ref |

## Results

divsel bench, schematic, commit fec14fa (build/sim/circuits/d5_CORNER), 625 MHz in lock unless stated. The stage delay is a tenth of the ring period (160 ps at 625 MHz).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sel_margin_ps (sel's fall to ring_in's next edge, worst of band 0 and 63) | 207 | 242 | 165 |
| stage delay at band 63, DAC 32 (ps) | 113 | 139 | 86 |
| selb_margin_ps (the mux's inverted enable) | 145 | 168 | 116 |
| selb_margin_stages | 1.29 | 1.21 | 1.34 |
| arm_lead_ps (least lead of sel over refs) | 303 | 515 | 210 |
| arm_early, arm_runts | 0, 0 | 0, 0 | 0, 0 |
| clk_rt_delay_ns, clk_rt after start (ns) | 2.24, 1.01 | 3.20, 1.54 | 1.62, 0.68 |
| clk_ref_after_rt_ns | 2.05 | 3.19 | 1.31 |
| offset_at_out_ps | -0.93 | -2.18 | -1.34 |
| outbuf_duty_pct (ring's own) | 50.33 (50.84) | 49.61 (52.03) | 51.16 (50.22) |
| div_sel power (mW) | 0.42 | 0.40 | 0.45 |

sel now drives only the mux's 4/2 um selb inverter, about 10 fF with its wire, where it drove 24 um of enable gates. The bench's divider deck loads sel with 14 fF accordingly. The runs took 407, 376 and 448 s of user CPU for the whole `signoff sim` command at tt, ss_hot and ff_cold on a shared machine.

Since commit 2f515f0, clk_rt comes from nine inverters of the TDC line's size, 1.57 ns after start at tt, 2.04 ns at ss_hot and 1.26 ns at ff_cold (loop bench tied runs, extracted TDC), and div_sel takes 0.59 mW at tt (doc/notes/divsel-retime-extracted-tdc.md). The clk_rt figures above are from before that change.

Since commit 51f23ff, div_sel also gives clk_dac, which clocks the band and DAC words into the code register at the DAC, 2.375 ns after clk_ref at tt, 3.079 ns at ss_hot and 1.916 ns at ff_cold (divsel bench, schematic, doc/notes/divsel-dac-clock.md). With it div_sel takes 0.718 mW at tt.
