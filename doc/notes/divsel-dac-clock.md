# div_sel: the DAC word's clock

The logic now selects the DAC word combinationally from its capture of the TDC code, so the word
can glitch while the select settles. The band and DAC words are therefore registered in twelve kit
flops (sky130_fd_sc_hd__dfxtp_1) beside dac6, in the leaf block code_reg, and the ring and DAC see
only the flops' outputs. mdll_core keeps its pins band0..5 and dac0..5, which are now the flops'
D inputs. The flops sit on the analog supply.

The flops are clocked by clk_dac, a new output of div_sel that continues from clk_ref, so its edge
can never come before clk_ref's at any corner. The logic's paths to the D pins are timed against
this tap, and the loop runs and the model take the DAC's arrival from the same edge.

## The tap

clk_ref drives a minimum inverter, which keeps the load on clk_ref small, then six inverters of
half the TDC line's size (1.68/0.84 um) and a 3.36/1.68 um driver for the twelve clock pins and
the route (10 fF in mdll_core). Each of the six stages carries one MOS gate load, 10 um wide, held
at the rail: a PMOS (1.52 um long) on the three nodes that rise on clk_dac's rising edge and an
NMOS (1.9 um long) on the three that fall. Only that edge clocks the flops, so the other edge is
left fast. A gate load's capacitance follows the oxide with the process, which offsets part of the
drivers' change over the corners.

The length is set by the logic's path from clk_ref at div_sel's pin to the D pins (clock tree,
the capture register's clock-to-q, the select and the output buffer), about 3.5 ns with the DAC
flop's setup at the slow Liberty corner (ss, 1.60 V, 100 C). The timing pairs that corner with the
tap at ss_hot and the fast Liberty corner with the tap at ff_cold, so we size the tap for:

- at least 3.9 ns from clk_ref to clk_dac at ss_hot,
- at least 1.8 ns at ff_cold (the row dac_clock_after_ref),
- no more than about 4.3 ns at ss_hot, because the DAC's arrival in the frame grows with the tap.

| Block | MOSFETs added |
|---|---|
| div_sel, clk_dac tap | 22 |
| code_reg, twelve kit flops | 288 |
| mdll_core in all | 310 |

## Attempts

Each row is a scratch deck at the three corners (schematic, build/scratch/dactap): a copy of
clk_ref's output inverter driven by a 400 ps edge, the tap, 10 fF of route and twelve flops each
driving a kit inverter. The delay runs from clk_ref to clk_dac at half supply.

| Chain | ff_cold (ns) | tt (ns) | ss_hot (ns) | ss_hot over ff_cold |
|---|---|---|---|---|
| 5 line inverters (3.36/1.68 um), 10 by 2.5 and 10 by 2 um loads | 1.356 | 1.689 | 2.179 | 1.61 |
| 3 line inverters, 10 by 4 and 10 by 3.2 um loads | 1.258 | 1.568 | 2.018 | 1.60 |
| minimum inverter, then 4 line inverters, 10 by 4 and 10 by 3.2 um loads | 1.668 | 2.064 | 2.634 | 1.58 |
| as above with 1 um drivers, 10 by 3 and 10 by 0.8 um loads | 3.847 | 5.196 | 6.959 | 1.81 |
| as above with 0.5 um drivers, 10 by 4 and 10 by 0.8 um loads | 2.238 | 3.007 | 4.051 | 1.81 |
| minimum inverter, then 4 minimum inverters (0.84/0.42 um) | 1.997 | 2.568 | 3.501 | 1.75 |
| minimum inverter, then 4 inverters of 1.26/0.63 um | 1.975 | 2.462 | 3.188 | 1.61 |
| minimum inverter, then 4 inverters of 1.68/0.84 um, 10 by 2.3 and 10 by 1.84 um loads | 1.955 | 2.411 | 3.108 | 1.59 |
| the same with 10 by 2.2 and 10 by 1.76 um loads (first tap) | 1.881 | 2.321 | 2.992 | 1.59 |
| minimum inverter, then 6 inverters of 1.68/0.84 um, 10 by 2.2 and 10 by 1.76 um loads | | | 4.477 | |
| the same with 10 by 1.6 and 10 by 1.28 um loads | | | 3.398 | |
| the same with 10 by 1.9 and 10 by 1.52 um loads (kept) | 2.453 | 3.036 | 3.939 | 1.61 |

Minimum-length drivers into gate loads keep the ratio near 1.6 whatever the number of stages.
Long-channel drivers and the narrowest drivers spread more. Power is set by the drivers' current
times the delay, so the chain uses half the line inverter's width, the narrowest that kept the
spread of the line-sized chain.

The first tap was sized for about 1.9 ns at ff_cold and gave 3.079 ns at ss_hot in the divsel
bench, short of the logic's 3.5 ns path plus margin at the slow corner. We added two stages of the
same kind, which keeps clk_dac in phase with clk_ref, and shortened all six loads together. Two
scratch points at ss_hot (4.477 and 3.398 ns) set the load lengths by linear interpolation, and
the first try at 1.9 and 1.52 um landed at 3.939 ns. The bench reads 48 to 111 ps more than the
scratch deck, whose clk_ref comes from an ideal 400 ps edge.

## Bench results

divsel bench, schematic, commit b236af2 (build/sim/divsel_tap_tt, build/sim/divsel_tap_ss and
build/sim/divsel_tap_ff). The clock figures are taken at the first locked REF edge, as
clk_rt_delay and clk_ref_after_rt are. The lock run flips all six DAC bits at their D inputs
1.2 ns before the calibration frame's REF, and the arrival is the latest of the six outputs after
that REF, each into dac6's bit input. The first tap's figures are the divsel bench on commit
0a4c023 (build/sim/divsel, build/sim/divsel_ss_hot and build/sim/divsel_ff_cold).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dac_clock_after_ref_ns, clk_ref to clk_dac | 3.107 | 4.050 | 2.501 |
| the same, first tap | 2.375 | 3.079 | 1.916 |
| REF to clk_dac, calibration frame (ns) | 8.025 | 11.000 | 6.074 |
| dac_arrival_ns, REF to the last flop output | 8.250 | 11.32 | 6.236 |
| the same, first tap | 7.522 | 10.36 | 5.654 |
| clock to output, fastest and slowest bit (ps) | 200 to 225 | 292 to 323 | 146 to 162 |
| clk_ref_after_rt_ns | 2.063 | 3.209 | 1.323 |
| div_sel power at 625 MHz in lock (mW), first tap and now | 0.718, 0.755 | 0.673, 0.707 | 0.782, 0.823 |

The tap spreads by 1.55 ns from ff_cold to ss_hot (4.050 over 2.501 ns, a ratio of 1.62). At
ss_hot the DAC word now lands at 11.32 ns in the 12.8 ns frame. Every other divsel row came out as
with the first tap at all three corners, except offset_at_out at tt, which moved by 0.0004 ps
(-0.8487 ps). The six gate loads hold 103 um2 of gate against 79 before, and div_sel draws about
0.04 mW more. Before the tap, clk_ref_after_rt was 2.038, 3.176 and 1.306 ns and div_sel drew
0.589, 0.553 and 0.639 mW at tt, ss_hot and ff_cold (divsel bench on commit 67b31f5 at tt in
build/sim/divsel_base, the clean-clone CI run of 3c809d1 at the other corners). The tap's first
inverter loads clk_ref, which comes 17 to 33 ps later. The flops' own power is drawn from the
analog supply outside div_sel and is not in these figures.

Note that the lock run flips the DAC word 1.2 ns before the calibration frame's REF, and at ss_hot
the previous frame's clk_dac now comes about 0.6 ns before the flip. A tap 0.6 ns longer would put that
clock after the flip, and the bench then fails the arrival with a clk_dac between flip and REF.

The arming, band-end and search runs keep the bits on the ring and DAC directly and load clk_dac
with the twelve clock pins as a 21.5 fF capacitor (1.79 fF each in the kit's typical Liberty),
because the flops would add 288 MOSFETs to runs that do not read them. The bench took 192, 172
and 249 ngspice CPU-s at tt, ss_hot and ff_cold (lock run 52, 52 and 60), against 218, 195 and
262 with the first tap and 183 at tt before the code register.

## Longer loads for the logic's slow path

The logic's slow-corner path from clk_ref to the dac outputs came out at 3.67 ns in the flow
(doc/notes/flow-dac-tap.md), so the SDC times it against a tap of 4.3 ns at ss_hot and 1.9 ns at
ff_cold, which rows dac_clock_slow and dac_clock_fast hold. The six gate loads were lengthened to
2.1 um (NMOS) and 1.68 um (PMOS), still 10 um wide. The divsel bench (schematic) then read clk_ref
to clk_dac 4.409 ns at ss_hot and 2.724 ns at ff_cold, and REF to the DAC word 11.69 and 6.46 ns,
with every other row as before (`signoff sim signoff/gemline.toml divsel` at each corner,
build/sim/divsel_ss and build/sim/divsel_ff). The lock run's flip of the DAC word 1.2 ns before
the calibration frame's REF now comes about 0.25 ns after the previous clk_dac at ss_hot.

## Flop state at the operating point

A kit flop's slave latch holds while its clock is low, so it is bistable at the operating point.
In the scratch deck a flop with D low came out of the operating point with Q high. The lock run
therefore sets both latches of every flop to the word it starts with by .ic on the kit cell's
internal nodes (a_891_413#, which Q follows, and a_466_413#, the master node, inverted). Setting
both holds whichever latch is transparent at the operating point.
