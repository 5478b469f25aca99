# TDC line drive for the drawn wiring

The tdc bench requires the last restored edge, with every trim bit set and the offset at
code 16, at most 1.3 ns after the start pin. On the extracted layout of commit 1b65c99 it
came 1.222 ns after start at tt and 0.980 ns at ff_cold, and at ss_hot no restored edge
reached arbiter a0 inside the bench's frame. Our own transient of that netlist (one edge
pair at D = 0, trim code 15, ss_hot) put the last restored edge 1.522 ns after start.

Commit 5f95f46 widens the lines and the stages around them, and the extracted TDC now
passes every row of the tdc bench at the three corners except tdc_ofs_step, which was over
its limit before (see below).

## Sizes

The lines and their banks are scaled together, so the trim reach is kept while the drawn
wiring (about 11.6 fF a line node) becomes a smaller part of each node's load.

| Devices | Before (um) | After (um) |
|---|---|---|
| Line inverters s1..s8, p1..p8 and the end loads, N/P | 1.68/3.36 | 5.04/10.08 |
| NMOS varactors (odd cells) and their depleted copies, unit | 0.42 | 1.26 |
| PMOS varactors (even cells) and their depleted copies, unit | 0.42 | 1.39 |
| Trim decoupling capacitors, side | 2.66 to 8.4 | 4.84 to 14.55 |
| s0 and p0 inverters, N/P | 1.68/3.36 | 3.36/6.72 |
| Capture stack (Xsc1, Xsc2, Xpc1, Xpc2) | 1.5 | 3 |
| Arm node inverters (Xsl, Xpl), N/P | 1.68/3.36 | 3.36/6.72 |
| Restoring inverter of odd taps, N/P | 0.84/3.36 | 0.42/1.68 |
| First restoring inverter of taps 2, 4, 6 and cal, N/P | 0.84/0.84 | 0.42/0.42 |
| Restoring inverters of tap 0, N/P | 0.84/0.84, 1.26/2.52 | 1.68/1.68, 2.52/5.04 |
| Clock drivers (Xck1, Xck2), N/P | 0.84/1.68 | 2.52/5.04 |

The decoupling capacitors keep ten times the area of their varactors. The clock drivers
were widened for a separate fault, described in tdc-line-drive-clock.md. The layout keeps
its columns, and only the row heights grow (area 43,500 um2).

## Results

Nominal runs of the tdc bench on the extracted TDC (`signoff sim signoff/vernier_tdc.toml
tdc --corner CORNER --samples 0`). The before columns are those of
layout-extracted-figures.md (commit 1b65c99). The after columns at tt and ss_hot are runs
on commit 5f95f46, and the ff_cold column is a run on a scratch copy with the same
schematic and layout script.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| last restored edge after start (ns) | 1.222 | 1.028 | no edge in frame | 1.267 | 0.980 | 0.801 |
| step_min_ps | 13.73 | 13.93 | failed | 14.36 | 13.92 | 14.54 |
| step_max_ps | 15.07 | 15.52 | failed | 16.02 | 15.35 | 16.55 |
| levels | 9 | 9 | failed | 9 | 9 | 9 |
| trim_reach_down_ps | 13.55 | 13.66 | failed | 17.81 | 11.06 | 10.88 |
| trim_reach_up_ps | 11.53 | 9.72 | failed | 12.78 | 9.16 | 7.79 |
| ofs_range_neg_ps | -78.09 | -77.73 | failed | -84.62 | -67.88 | -67.76 |
| ofs_range_pos_ps | 72.69 | 73.07 | failed | 79.87 | 62.88 | 63.18 |
| ofs_step_min_ps | 3.54 | 3.51 | failed | 4.14 | 2.71 | 2.76 |
| ofs_step_max_ps | 5.13 | 5.13 | failed | 5.55 | 4.46 | 4.48 |

The margin to the 1.3 ns limit at ss_hot is 33 ps. The trim reach down at ff_cold is
the tightest row, at 0.38 ps above its 10.5 ps limit, and cell 0 sets it. The offset bank
moves by less than 0.5 ps at tt and ff_cold. Its largest step at tt is unchanged at 5.13
ps, so tdc_ofs_step still fails there as it did before, and at ss_hot it reads 5.55 ps
against 5.39 ps on the schematic before.

## Attempts

Each attempt was judged on the bench's latency frame at ss_hot and on the trim reach down
at ff_cold. Attempts 1 and 2 are our own transients of the extracted netlist of commit
1b65c99 with its devices scaled and its wiring kept (one edge pair at D = 0, trim code 15,
offset code 16, half-supply crossings). The others are drawn, extracted and run through
the tdc bench (nominal).

- Line inverters alone 1.5 times wider: 1.276 ns. The mean step along the line at trim
  code 8 fell from 18.6 to 12.1 ps in the same transient, which would take the reach at
  ff_cold well under 10.5 ps, so the banks have to scale with the inverters.
- Inverters and banks together 1.5, 2 and 3 times wider: 1.411, 1.354 and 1.311 ns.
- Drawn at 3 times, with the end loads, s0 at 2 times and the clock drivers: 1.34 ns at
  ss_hot, so the bench stopped at its latency check. The wider devices raised the wiring
  of a line node from 8.3 to 11.6 fF. The reach down fell to 10.24 ps at ff_cold (11.06
  ps before) and to 12.55 ps at tt, where every row held.
- Restoring stages resized as in the table, with tap 0 at 3 times, and the end loads back
  to 1.68/3.36: 1.279 ns at ss_hot, but 9.48 ps of reach down at ff_cold, where cell 0 lost
  1.2 ps to the lighter end load and the faster tap.
- Capture stack and arm inverters 2 times wider, end loads at 5.04/10.08 again and the PMOS
  banks 10 % wider than the NMOS banks: 1.259 ns and 10.79 ps.
- Tap 0 restoring at 2 times in place of 3 (commit 5f95f46): 1.267 ns and 10.88 ps.

Widening alone approaches its limit near 1.25 ns at ss_hot, since the pre-delay RC and
the trim delay at code 15 (about 8 times 33 ps on the stop line) do not shrink with it.
Every percent of bank width that buys reach at ff_cold costs about 4 ps of latency at
ss_hot (our transient, banks 15 % wider: 57 ps), so the two rows now share what margin is
left.
