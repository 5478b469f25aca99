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

clk_ref drives a minimum inverter, which keeps the load on clk_ref small, then four inverters of
half the TDC line's size (1.68/0.84 um) and a 3.36/1.68 um driver for the twelve clock pins and
the route (10 fF in mdll_core). Each of the four stages carries one MOS gate load, 10 um wide, held
at the rail: a PMOS (1.76 um long) on the two nodes that rise on clk_dac's rising edge and an NMOS
(2.2 um long) on the two that fall. Only that edge clocks the flops, so the other edge is left
fast. A gate load's capacitance follows the oxide with the process, which offsets part of the
drivers' change over the corners.

| Block | MOSFETs added |
|---|---|
| div_sel, clk_dac tap | 16 |
| code_reg, twelve kit flops | 288 |
| mdll_core in all | 304 |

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
| the same with 10 by 2.2 and 10 by 1.76 um loads (kept) | 1.881 | 2.321 | 2.992 | 1.59 |

Minimum-length drivers into gate loads keep the ratio near 1.6 whatever the number of stages.
Long-channel drivers and the narrowest drivers spread more. Power is set by the drivers' current
times the delay, so the kept chain uses half the line inverter's width, the narrowest that kept
the spread of the line-sized chain.

## Bench results

divsel bench, schematic, commit 0a4c023 (build/sim/divsel, build/sim/divsel_ss_hot and
build/sim/divsel_ff_cold). The clock figures are taken at the first locked REF edge, as
clk_rt_delay and clk_ref_after_rt are. The lock run flips all six DAC bits at their D inputs
1.2 ns before the calibration frame's REF, and the arrival is the latest of the six outputs after
that REF, each into dac6's bit input.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dac_clock_after_ref_ns, clk_ref to clk_dac | 2.375 | 3.079 | 1.916 |
| REF to clk_dac, calibration frame (ns) | 7.293 | 10.030 | 5.490 |
| dac_arrival_ns, REF to the last flop output | 7.522 | 10.36 | 5.654 |
| clock to output, fastest and slowest bit (ps) | 203 to 229 | 296 to 327 | 148 to 164 |
| clk_ref_after_rt_ns, before and after | 2.038, 2.063 | 3.176, 3.209 | 1.306, 1.323 |
| div_sel power at 625 MHz in lock (mW), before and after | 0.589, 0.718 | 0.553, 0.673 | 0.639, 0.782 |

The before figures are the divsel bench on commit 67b31f5 at tt (build/sim/divsel_base) and,
at ss_hot and ff_cold, the clean-clone CI run of 3c809d1 and divsel-retime-extracted-tdc.md, all
with the same div_sel less the tap. The tap's first inverter loads clk_ref, which now comes 17 to
33 ps later. Every other divsel row held. offset_at_out moved by at most 0.011 ps (-0.8483,
-2.222 and -1.115 ps), outbuf_duty by 0.01 %, sel_width by 0.7 ps, and the sel and selb margins,
arm_lead, the arming counts, sel_stuck and the divider came out the same. The tap adds about
0.13 mW to div_sel, most of it in the four gate loads (79 um2 of gate in all). The flops' own
power is drawn from the analog supply outside div_sel and is not in these figures.

The arming, band-end and search runs keep the bits on the ring and DAC directly and load clk_dac
with the twelve clock pins as a 21.5 fF capacitor (1.79 fF each in the kit's typical Liberty),
because the flops would add 288 MOSFETs to runs that do not read them. In the lock run the flops
and the 10 ns added after the calibration frame took the run from 30 to 54 CPU-s at tt. The
bench took 218, 195 and 262 ngspice CPU-s at tt, ss_hot and ff_cold, against 183 at tt before.

## Flop state at the operating point

A kit flop's slave latch holds while its clock is low, so it is bistable at the operating point.
In the scratch deck a flop with D low came out of the operating point with Q high. The lock run
therefore sets both latches of every flop to the word it starts with by .ic on the kit cell's
internal nodes (a_891_413#, which Q follows, and a_466_413#, the master node, inverted). Setting
both holds whichever latch is transparent at the operating point.
