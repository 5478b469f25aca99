# div_sel: clk_rt timed for the extracted TDC

clk_rt closes the TDC's retiming flops, so it must come after the last arbiter input has been
restored, with time left for the mutex to decide. We ask for 0.25 ns between the extracted TDC's
last restored edge and clk_rt at every corner. The three long-channel stages with MIM loads that
timed clk_rt from start gave 1.03 ns at tt, which the extracted TDC's lines now overrun.

The chain is now nine inverters of the TDC line's own size (1.68/3.36 um, minimum length) and a
restoring inverter. Each stage output carries an NMOS load (11 um by 0.5 um, source and drain on
vss) and a PMOS load (11 um by 0.4 um, on vdd), so one of the two is inverted at either level and
both edges see nearly the same chain. The delay is then set by short-channel drive into gate
capacitance, as in the TDC's line, and moves with the line over the corners. The stop-side dummy
is the first stage with both of its loads. clk_ref still follows clk_rt through the three
long-channel stages, unchanged.

## Measurements

The scratch deck (build/scratch/retime/chain.py) runs a div_sel copy into the extracted TDC of
commit 1b65c99. start_raw and stop_raw rise together from kit buffers, cal_tie opens the STOP
gate, the offset code is 16 and the models are nominal. All times are half-supply crossings
after the rise of the start pin in one frame. The last restored edge is the latest rising edge
at the nine arbiters' inputs. It comes at trim code 15 in every cell, which we take as the worst
case because calibration can set any code.

| Extracted TDC, last restored edge (ns after start) | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim code 8 | 1.136 | 1.427 | 0.909 |
| trim code 15 | 1.240 | 1.563 | 0.993 |

The target for clk_rt after start is therefore 1.49 ns at tt, 1.81 ns at ss_hot and 1.24 ns at
ff_cold.

## Attempts

Each row is a scratch-deck run at all three corners (trim code 15, extracted TDC, the other
blocks schematic). The margin is clk_rt less the last restored edge.

| Version | clk_rt after start, tt / ss_hot / ff_cold (ns) | Margin (ns) | clk_ref after clk_rt (ns) |
|---|---|---|---|
| Three long-channel stages with MIM loads (committed) | 1.043 at tt only | -0.19 | 2.085 |
| 13 line inverters, 3.36 um MOS loads | 0.991 / 1.269 / 0.794 | -0.25 / -0.29 / -0.20 | 2.076 / 3.237 / 1.336 |
| 13 line inverters, 6.72 um MOS loads | 1.540 / 1.970 / 1.235 | 0.30 / 0.41 / 0.24 | as above |
| 9 line inverters, 11 um MOS loads (kept) | 1.569 / 2.006 / 1.260 | 0.33 / 0.44 / 0.27 | as above |
| 9 line inverters, 11.5 um MOS loads | 1.625 / 2.077 / 1.305 | 0.39 / 0.51 / 0.31 | 2.078 / 3.241 / 1.337 |

The first line-inverter version showed that the chain tracks the TDC. Its delay grew 1.28 times
from tt to ss_hot and shrank to 0.80 times at ff_cold, against 1.26 and 0.80 for the TDC's last
edge. The long-channel chain moves 1.5 and 0.67 times. The 6.72 um loads left ff_cold 10 ps short.
We kept nine stages with 11 um loads, which has fewer devices than thirteen stages for the same
delay and tracks as well. The 11.5 um loads gave more margin than needed.

## Bench results

The kept version was simulated through a scratch configuration that differs from
signoff/gemline.toml only in div_sel's schematic path (nominal models, seed 1). The loop bench
figures come from its preparation (GEMLINE_LOOP_STOP=offset), a tied run of the whole core with
the extracted TDC and the other blocks schematic. The divsel bench runs the schematic blocks
without the TDC.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clk_rt after start, loop bench tied run (ns) | 1.569 | 2.044 | 1.258 |
| clk_ref after clk_rt, loop bench tied run (ns) | 2.050 | 3.211 | 1.316 |
| clk_ref after REF, loop bench tied run (ns) | 4.940 | 7.030 | 3.601 |
| clk_rt after start, divsel bench (ns) | 1.546 | 1.980 | 1.237 |
| clk_rt_delay_ns, divsel bench | 2.779 | 3.653 | 2.186 |
| clk_ref_after_rt_ns, divsel bench | 2.038 | 3.176 | 1.306 |
| div_sel power at 625 MHz in lock (mW), divsel bench | 0.589 | 0.553 | 0.639 |

In the loop bench's tied run clk_rt comes 0.33, 0.48 and 0.27 ns after the last restored edge at
trim code 15 (tt, ss_hot, ff_cold), and the trims that calibration chose there (codes 5 to 11) put the
TDC's last edge earlier still. clk_ref is 0.97 ns inside the 8 ns allowed at ss_hot.

Every divsel row held at every corner (divsel bench, seed 1, schematic). The sel, arming,
offset and duty figures are within 0.5 ps and 0.01 % of those in divsel-design.md. The divsel bench
loads clk_rt with 6 fF only, so it reads clk_rt about 20 ps earlier than the loop bench, where
clk_rt drives the TDC's own clock inverters.

The chain costs power and area. div_sel takes 0.59 mW at 625 MHz at tt against 0.42 mW before,
which is about 0.65 pF charged once a REF period, and the MOS loads raise div_sel's device
footprint from 298 to 542 um2 (doc/area.py's device_area over the netlist). MIM loads would
sit over the devices, but they follow the cap corner down at ff_cold, which is the corner with
the least margin.
