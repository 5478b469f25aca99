# Vernier TDC

The TDC turns the time from the start edge to the stop edge of a frame into a thermometer word
of eight bits, with a step of about 15 ps after trim. It is a Vernier delay line of eight
single-inverter cells on each of two lines. The start line is the fast one and enters with a
pre-delay of about 4.5 steps, so the stop edge is ahead at the first tap and falls behind by one
step in every cell. Each tap passes a restoring stage on both lines, an arbiter reads which
restored edge came first, and a flop on clk_rt holds the word for the logic. The logic's code is
the number of ones in q0..q7 less 4, so -4 to +4 in nine levels.

## Signal path

- **Edge capture.** Each pin feeds a two-NMOS stack that conducts only for the window of three
  delay inverters after a rising edge. The stack pulls an arm node past a long keeper, and the
  inverted arm node is the line's input. The line therefore holds its level after a short pulse,
  and a pin that is still high when the lines are re-armed cannot set them again.
- **Pre-delay and offset.** The line input drives a 3.36/6.72 um inverter and then a 3 um
  res_high_po_0p35 into the pre-delay node, so the resistor sets most of the node's time
  constant. On the start line that node carries the offset bank, five binary NMOS varactors on
  the inverted o bits (unit 0.42/0.48 um). The stop line has the same driver and resistor, the
  depleted copies of the bank and 2.1 units held in inversion, which put the zero bin within
  15 ps of D = 0 at code 16 at every corner. A restoring inverter follows on each line.
- **Cells.** Each cell is one inverter (1.68/3.36 um) on each line, so edges alternate. The
  stop line carries the trim bank on the cell's output: PMOS varactors on the trim bits where the
  output rises (unit 0.42/0.40 um), NMOS varactors on the inverted bits where it falls (unit
  0.42/0.50 um). A set bit puts its varactor in inversion across the crossing, a clear bit leaves
  it depleted. The start line carries the depleted copies, so a cell's step is close to zero at
  code 0 and grows by about 1.8 ps a code at tt.
- **Restoring stages.** Every tap is read by the same stage on both lines, so each arbiter sees
  two rising edges of one shape. A rising tap passes two inverters, the first at a low threshold
  inside the PMOS varactors' range. A falling tap passes one inverter whose wide PMOS lifts its
  threshold into the part of the edge that the NMOS varactors load.
- **Arbiters.** A NAND mutex (1.68/0.3 um devices) on each pair of restored taps, read on the
  start side and balanced by a copy of the reader on the stop side. It resets when the lines are
  re-armed and both inputs fall.
- **Control nets.** A varactor's source and drain are its control net, so an edge on the line
  pulls that net through the inverted channel. Every trim and offset control net has a MIM
  capacitor to its rail of ten times its varactor, the same ratio for every bit, and the
  inverted nets are driven by 0.84/1.68 um inverters.
- **Re-arm and retiming.** clk_rt drives nine master-slave flops through two inverters. Three
  more inverters delay the re-arm, which holds both arm nodes high while clk_rt is high, so the
  flops have closed before the lines fall.

## Ports and bit order

| Pin | Meaning |
|---|---|
| start, stop | rising edges once a frame, with D = t(stop) - t(start) at the pins |
| clk_rt | retiming clock, rising about 1.5 ns after start, with the lines re-armed while it is high |
| tK_0..tK_3 | trim of cell K, binary with bit 0 least significant, a higher code giving a wider step |
| o0..o4 | offset, binary with o4 most significant, code 16 at the design centre, a higher code delaying start and moving every threshold up |
| q0..q7 | qK = 1 when D is above threshold K, retimed on clk_rt |
| q_cal | calibration arbiter ahead of cell 7, threshold above q7's |
| vdd, vss | supply |

The line runs from cell 7 to cell 0, and the arbiter at the output of cell K drives qK. Cell K
therefore sets the bin from qK's threshold up to the next one, which is q_cal's for cell 7.
The code rises with D: a positive D (stop later than start) above threshold K sets qK.

## Bench

benches/tdc.py keeps one ngspice session a run, so the mismatch sample holds throughout, and
changes the sources with alter between transients. Where the first operating point needs gmin or
source stepping (every frame at ff_cold did), the session is started again with that operating
point as .nodeset guesses (tdc-operating-point.md). start and stop come from PWL sources through
kit buf_2 cells, the trim and offset bits through kit inv_1 cells, and every q drives the input
of a kit buf_1, the logic's input buffer in the loop deck. Both arm nodes are held high by .ic while the operating point is found and clk_rt is low
from time zero, so every transient starts with the lines at rest and its first edge comes 0.1 ns
in. A single frame ends 2 % plus 30 ps after the last restored edge of a frame with every trim
bit set, which is the slowest setting (tdc-bench-cpu.md).

Each threshold is read from one frame. The bench takes the crossings at half supply of the two
restored edges at every arbiter, and the threshold is the pin delay less their difference,
which is where the two restored edges would coincide. The difference is nearly linear in the
pin delay: at trim code 8 and offset code 16, frames at D = -60 and +60 ps gave thresholds
within 1.1 ps of a frame at D = 0 (frame reader of the bench, tt, nominal, schematic). One
single-frame transient gives all nine thresholds, with a 10 ps step limit that keeps them within
0.5 ps of a 5 ps limit.

- **Trim search and walk.** A cell's step depends on its own trim only, so one frame a code with
  all cells at that code serves all eight searches. The frame that sets the length serves as
  code 15. The walk of the sixteen codes shows each trim bank's monotonicity. Each cell takes
  the code that the chip's calibration (tdc_cal) would reach, found by replaying its four passes
  on the walk's steps (tdc-chip-trim.md). Three frames at the chosen codes, at D = 0 and in the
  second and seventh bins, give the trimmed thresholds, each from the frame nearest it.
- **Levels.** On the nominal run, nine retimed frames, each alone from the operating point, from
  150 ps below to 150 ps above the thresholds and in the middle of every bin, read q at a 20 ps
  step limit, which reads a threshold within 1.5 ps of a 10 ps one. A word that is not a
  thermometer code reads no level, so the sweep gives nine levels only when every word is a
  thermometer code of its own. The bench prints such words as level_bubbles.
- **Offset walk.** On the nominal run, where the offset rows are judged, q_cal's threshold at all
  32 offset codes, with frames that end after its tap and a 6 ps step limit. The bank sits ahead
  of every tap, so it moves all thresholds alike.
- **Clock to q.** On the nominal run, one transient of three retimed frames 6 ns apart, far
  below, far above and far below every threshold, so that every q rises and falls once. The
  delay runs from clk_rt's rise at the TDC's pin to each q's crossing, both at half supply
  (tdc-clock-to-q.md).
- **Cross-check.** On the first sample, a retimed frame alone at every threshold and then frames
  1, 2.5, 5 and 10 ps out on the side where q has not yet flipped, until the flip is bracketed,
  give the delay at which each q flips. The bench prints the largest distance from a threshold.

The bench prints step_min_ps, step_max_ps, levels, trim_monotonic, trim_reach_down_ps (the
least drop in step from code 8 to 0 over the cells), trim_reach_up_ps (the least rise from code
8 to 15), ofs_range_neg_ps and ofs_range_pos_ps (q_cal's threshold at codes 0 and 31 from code
16), ofs_step_min_ps, ofs_step_max_ps, ofs_monotonic, retime_cq_ns (the worst clock-to-q of
the nine outputs, rising or falling), arbiter_disagreement_ps and cpu_s. It writes its log, with
the CPU time of each step, to tdc_summary.txt and the trim walk to trim_walk.txt in its work
folder.

The trim must reach 15 ps from an untrimmed step of 0.7 to 1.7 times typical, which for a cell
trimmed to 15 ps at code 8 means a reach of at least 10.5 ps down and 4.5 ps up.

calibrate(folder, header, netlist, cells, vdd, ofs_codes) serves the loop bench. It runs the
same trim search and then, for each offset code, one frame at the previous code's zero-bin
centre, and returns the trim codes (cell 0 first) and the eight thresholds of q0..q7 in ps at
the pins for each offset code. Called with seven offset codes it took 61 CPU-s at tt (nominal,
beside another run), and it returned the bench's own trim codes and zero-bin centre at code 16.

## Results

All figures come from the schematic netlist (spice/vernier_tdc.spice with its estimated wire
loads) and benches/tdc.py run through `signoff sim` with the tdc bench entry, at each corner's
nominal models and in the ten fixed-seed mismatch samples of the sign-off rows. Nothing has been
extracted.

### Trimmed steps

| Corner | Nominal: trim codes, cells 0..7 | Nominal: steps (ps) | Samples 1 to 10: smallest, largest step (ps) |
|---|---|---|---|
| tt | 8 8 9 8 9 8 9 8 | 14.36 to 16.29 | 13.96, 16.12 |
| ss_hot | 6 6 6 6 6 6 6 6 | 14.11 to 15.46 | 13.65, 16.12 |
| ff_cold | 11 10 10 10 11 9 11 10 | 13.96 to 15.97 | 13.84, 16.24 |

Every run gave nine levels from -4 to +4 where it swept them (the nominal runs), and every word
was a thermometer code.

### Trim banks

Every cell's step rose at every code of its walk in every run. The walk's step lies within 1 ps
of zero at code 0 at every corner (nominal), so the bank scales the step rather than adding to
it.

| Corner | Step at code 8, nominal (ps) | Least reach down, code 8 to 0 (ps) | Least reach up, code 8 to 15 (ps) |
|---|---|---|---|
| tt | 13.8 to 15.8 | 13.67 | 11.94 |
| ss_hot | 18.4 to 20.5 | 17.75 | 15.84 |
| ff_cold | 11.4 to 12.4 | 10.65 | 9.18 |

The reach figures are the least over the nominal run and the ten samples. Both meet the 10.5 ps
down and 4.5 ps up that a cell of 1.7 and 0.7 times the typical step needs.

### Offset bank

q_cal's threshold against code 16, which moves every threshold alike.

| Corner | Run | Code 0 (ps) | Code 31 (ps) | Steps (ps) | Monotonic |
|---|---|---|---|---|---|
| tt | nominal | -77.32 | +69.74 | 4.42 to 4.91 | yes |
| tt | sample 1 | -79.19 | +71.37 | 4.38 to 5.10 | yes |
| ss_hot | nominal | -84.34 | +75.64 | 4.85 to 5.39 | yes |
| ss_hot | sample 1 | -86.13 | +77.24 | 5.01 to 5.48 | yes |
| ff_cold | nominal | -66.77 | +60.62 | 3.22 to 4.32 | yes |
| ff_cold | sample 1 | -68.51 | +62.11 | 3.18 to 4.48 | yes |

The zero-bin centre (the mean of the q3 and q4 thresholds) at code 16 after trim is -7.7 ps at
tt, +1.7 ps at ss_hot and -14.1 ps at ff_cold in the nominal runs, and lies between -14.6 and
+11.9 ps over the samples of all three corners. The offset calibration takes it out.

### Arbiters

The cross-check of the first sample put every q's flip within these distances of its threshold.
Frames at -1, 0 and +1 ps from the threshold resolve a flip to 0.5 ps near the threshold and to
1.75 ps between 1 and 2.5 ps.

| Corner | Largest distance (ps) | At |
|---|---|---|
| tt | 1.34 | q3 |
| ss_hot | 1.78 | q5 |
| ff_cold | 1.55 | q1 |

### Timing

The last restored tap follows the start pin by 0.94 ns at tt, 1.19 ns at ss_hot and 0.75 ns
at ff_cold (nominal, every trim and offset bit set, D = 0), so at ss_hot the arbiters have
about 0.3 ns before clk_rt at 1.5 ns.

The block holds 505 MOSFETs (259 NMOS, 246 PMOS), two res_high_po_0p35, 37 MIM capacitors of
1223 um2 (2.45 pF) in all, and 151 wire-load capacitors.

### Bench CPU time

These are the times of the bench before its frames were shortened (tdc-bench-cpu.md has the
times after, run by run). User CPU of each run as the bench printed it, with two of these runs
and other benches' runs on the 8 cores at the same time:

| Corner | Nominal run | Sample 1 | Samples 2 to 10 | Whole `signoff sim` (11 runs) |
|---|---|---|---|---|
| tt | 177 s | 215 s | 35 to 61 s | 771 s |
| ss_hot | 147 s | 215 s | 36 to 50 s | 746 s |
| ff_cold | 219 s | 274 s | 38 to 60 s | 941 s |

A sample reads 18 single frames (the long first frame, sixteen walk frames and the trimmed
frame) and two near frames. The single frame alone costs 1.5 CPU-s at tt on an idle core
(frame reader of the bench, tt, nominal), so a sample is about 30 CPU-s without contention.
The nominal run adds the level sweep and the offset walk, and the first sample the offset walk
and the cross-check.

## Limits of what was run

- At ss_hot the offset bank steps by up to 5.39 ps (nominal) and 5.48 ps (sample 1),
  above the 5 ps that it meets at tt and ff_cold. The resistor brought the spread between the
  slow and the fast corner down to about 1.26, and a bank of 31 codes that spans +-60 ps at
  ff_cold then needs about 5.1 ps a code at ss_hot.
- The arbiters flip up to 1.78 ps from the restored edges' crossing with mismatch. The
  thresholds and steps are read from the crossings, so a cell's step through its arbiters can
  differ by that much.
- The cell and offset readings drift by up to 1.1 ps over +-60 ps of pin delay. The trimmed
  thresholds come from the nearest of three frames, but the walks and calibrate() read each
  configuration from one frame.
- Frames closer than about 4 ns read early at ss_hot (tdc-frame-memory.md). The bench runs its
  frames alone, and the loop's 12.8 ns frames are not affected.
- A sample takes 25 to 57 CPU-s on the shared machine, against about 30 CPU-s planned, and a
  nominal run 101 to 162 CPU-s (tdc-bench-cpu.md).
- Power was not measured by this bench.
- Schematic only. Extraction will slow both lines, and the trim range and the latency margin at
  ss_hot must be checked again on the drawn block.
- Random noise is not simulated, so the arbiters' metastability window and the lines' jitter
  are not in these figures.
