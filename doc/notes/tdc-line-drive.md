# TDC line drive for the drawn wiring

The tdc bench requires the last restored edge, with every trim bit set and the offset at
code 16, at most 1.3 ns after the start pin. On the extracted layout of commit 1b65c99 it
came 1.222 ns after start at tt and 0.980 ns at ff_cold, and at ss_hot no restored edge
reached arbiter a0 inside the bench's frame. Our own transient of that netlist (one edge
pair at D = 0, trim code 15, ss_hot) put the last restored edge 1.522 ns after start.

The lines, their banks and the stages around them are now wider, and the extracted TDC
passes every row of the tdc bench in the nominal runs at the three corners, except
tdc_ofs_step, which was over its limit before (see below).

## Sizes

The lines and their banks are scaled together, so the trim reach is kept while the drawn
wiring (about 12 fF a line node) becomes a smaller part of each node's load.

| Devices | Before (um) | After (um) |
|---|---|---|
| Line inverters s1..s8, p1..p8 and the end loads, N/P | 1.68/3.36 | 5.88/11.76 |
| NMOS varactors (odd cells) and their depleted copies, unit | 0.42 | 1.47 |
| PMOS varactors (cells 2, 4, 6) and their depleted copies, unit | 0.42 | 1.62 |
| PMOS varactors of cell 0 and their depleted copies, unit | 0.42 | 1.75 |
| Trim decoupling capacitors, side | 2.66 to 8.4 | 5.22 to 15.72 |
| s0 and p0 inverters, N/P | 1.68/3.36 | 3.36/6.72 |
| Capture stack (Xsc1, Xsc2, Xpc1, Xpc2) | 1.5 | 3 |
| Arm node inverters (Xsl, Xpl), N/P | 1.68/3.36 | 3.36/6.72 |
| Restoring inverters of tap 0, N/P | 0.84/0.84, 1.26/2.52 | 2.52/2.52, 3.78/7.56 |
| Clock drivers (Xck1, Xck2), N/P | 0.84/1.68 | 2.52/5.04 |
| Flop slave gates, N and P | 0.42 | 0.84 |
| Flop master inverter and output inverter, N/P | 0.42/0.84, 0.84/1.68 | 0.84/1.68, 1.68/3.36 |

The decoupling capacitors keep ten times the area of their varactors. The clock drivers
and the flops were widened for a separate fault, described in tdc-line-drive-clock.md. The
layout keeps its columns, and only the row heights grow (area 50,500 um2).

## Results

Nominal runs of the tdc bench on the extracted TDC (`signoff sim signoff/vernier_tdc.toml
tdc --corner CORNER --samples 0`). The before columns are those of
layout-extracted-figures.md (commit 1b65c99). The after columns ran on a scratch copy of
the schematic and layout script that commit 6ffa226 holds.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| last restored edge after start (ns) | 1.222 | 1.035 | no edge in frame | 1.271 | 0.980 | 0.805 |
| step_min_ps | 13.73 | 13.78 | failed | 13.65 | 13.92 | 14.17 |
| step_max_ps | 15.07 | 15.90 | failed | 15.54 | 15.35 | 16.80 |
| levels | 9 | 9 | failed | 9 | 9 | 9 |
| trim_reach_down_ps | 13.55 | 13.73 | failed | 17.66 | 11.06 | 11.14 |
| trim_reach_up_ps | 11.53 | 12.01 | failed | 15.44 | 9.16 | 8.82 |
| ofs_range_neg_ps | -78.09 | -78.03 | failed | -84.93 | -67.88 | -67.78 |
| ofs_range_pos_ps | 72.69 | 72.94 | failed | 79.73 | 62.88 | 62.98 |
| ofs_step_min_ps | 3.54 | 3.57 | failed | 4.16 | 2.71 | 2.76 |
| ofs_step_max_ps | 5.13 | 5.15 | failed | 5.58 | 4.46 | 4.51 |

The margin to the 1.3 ns limit at ss_hot is 29 ps in the nominal run. The trim reach down
at ff_cold is the tightest of the other rows, 0.64 ps above its 10.5 ps limit. The offset bank moves by less than 0.5 ps at
tt and ff_cold. Its largest step at tt is 5.15 ps, so tdc_ofs_step still fails there as it
did before, and at ss_hot it reads 5.58 ps against 5.39 ps on the schematic before.

## Mismatch samples

The rows' ten fixed-seed samples were run on the same files (`--samples 10`, extracted TDC).

| Corner | Samples that ran | Last restored edge (ns) | Steps (ps) | Least reach down, up (ps) |
|---|---|---|---|---|
| tt | 1 to 10 | 1.031 to 1.040 | 13.61 to 16.24 | 13.47, 11.92 |
| ss_hot | 2 to 10 | 1.265 to 1.278 | 13.37 to 16.81 | 17.42, 15.30 |
| ff_cold | 1 to 10 | 0.802 to 0.809 | 13.84 to 17.19 | 10.83, 8.37 |

Sample 1 at ss_hot stopped in its cross-check with q0 unresolved, a frame on the threshold
of tap 0 (tdc-line-drive-clock.md), so tdc_step_min and tdc_step_max have no value there.

## Attempts

Each attempt was judged on the bench's latency frame at ss_hot and on the trim reach down
at ff_cold. Attempts 1 and 2 are our own transients of the extracted netlist of commit
1b65c99 with its devices scaled and its wiring kept (one edge pair at D = 0, trim code 15,
offset code 16, half-supply crossings). The others are drawn, extracted and run through
the tdc bench, nominal unless a sample is named.

1. Line inverters alone 1.5 times wider: 1.276 ns. The mean step along the line at trim
   code 8 fell from 18.6 to 12.1 ps in the same transient, which would take the reach at
   ff_cold well under 10.5 ps, so the banks have to scale with the inverters.
2. Inverters and banks together 1.5, 2 and 3 times wider: 1.411, 1.354 and 1.311 ns.
3. Drawn at 3 times, with the end loads, s0 at 2 times and the clock drivers: 1.34 ns at
   ss_hot, so the bench stopped at its latency check. The wider devices raised the wiring
   of a line node from 8.3 to 11.6 fF. The reach down fell to 10.24 ps at ff_cold (11.06
   ps before) and to 12.55 ps at tt, where every row held.
4. Restoring stages of the odd taps and the first stages of the even taps halved, tap 0 at
   3 times, end loads back to 1.68/3.36: 1.279 ns at ss_hot, but 9.48 ps of reach down at
   ff_cold, where cell 0 lost 1.2 ps to the lighter end load and the faster tap.
5. Capture stack and arm inverters 2 times wider, end loads at 3 times again and the PMOS
   banks 10 % wider than the NMOS banks: 1.259 ns and 10.79 ps.
6. Tap 0 restoring at 2 times (commit 5f95f46): 1.267 ns and 10.88 ps, and every nominal
   row held at the three corners. Its ten samples at ss_hot did not: five had a step
   between -12.98 and 30.44 ps with a trim code at 0 or 15, because a restoring stage of
   0.42 um shifted its own tap by up to 15 ps, and sample 1 stopped with q0 unresolved
   (tdc-line-drive-clock.md).
7. Restoring stages back to their old sizes, flops 2 times wider (scratch): the steps of
   samples 2 to 4 at ss_hot came back within 13.5 to 16.4 ps, but sample 2 took 1.30 ns.
8. Lines and banks 3.5 times, tap 0 at 3 times, flops 3 times (scratch): samples 2 to 4 at
   ss_hot took 1.258 to 1.276 ns with steps of 13.5 to 16.4 ps, but the reach down at
   ff_cold was 10.39 ps in cell 0, and the nominal run at ss_hot stopped with q0 unresolved
   in a level frame, since the flops' master gates had stayed at minimum width.
9. Cell 0's bank 8 % wider and the flops at 2 times (commit 6ffa226): the figures above.

Widening alone approaches its limit near 1.25 ns at ss_hot, since the pre-delay RC and
the trim delay at code 15 (about 8 times 33 ps on the stop line) do not shrink with it.
Every percent of bank width that buys reach at ff_cold costs about 4 ps of latency at
ss_hot (our transient, banks 15 % wider: 57 ps), so the two rows share what margin is
left.
