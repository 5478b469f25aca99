# tdc bench CPU time

In the third clean-clone CI run the tdc bench printed 2,506 CPU-s over its 33 runs (3 corners,
nominal run and ten samples each): 171 to 180 s for a nominal run, 190 to 275 s for sample 1
and 32 to 63 s for each other sample. We profiled it on scratch copies of the bench, with that
run's headers and netlist, at tt (nominal, schematic):

- Reading and expanding the netlist costs 2.0 to 2.6 CPU-s a run. signoff's start-up file sets
  ng_nomodcheck, without which it takes 8 to 9 s. The bench keeps one ngspice session a run, so
  it pays this once.
- Everything else is transients. A frame of the trim walk had 222 time points, nearly all at the
  10 ps step limit, and 0.7 ns of its 1.93 ns came before the first edge, waiting out a re-arm
  from time zero. Newton took 3.4 iterations a point and device evaluation was three quarters of
  the time. KLU in place of the default solver gave the same CPU time a frame.
- The offset walk (33 frames at a 4 ps limit) was more than half of a nominal run, and sample 1
  walked the offset bank a second time although its rows are judged on the nominal run alone.

## Changes

- Both arm nodes are held high by .ic while the operating point is found, and clk_rt is low from
  time zero. Every transient then starts with the lines at rest, and its first edge comes 0.1 ns
  in. Frames at D = 0, -38 and +37 ps read the same thresholds within 0.2 ps in both schemes
  (ff_cold, nominal and sample 1), and moving the first edge from 0.1 to 0.5 ns changed no
  threshold (ff_cold, nominal).
- A single frame ends 2 % plus 30 ps after its last restored edge, counted from the source edge,
  in place of 20 % plus 100 ps from the pin. A frame that ended too early would miss an edge and
  stop the run, never give a wrong figure.
- The frame that sets the length has every trim bit set and the offset at code 16, and it serves
  as the walk's code 15. Its last restored edge is on the stop line, so the latency is the one
  read at offset code 31 before (0.939, 1.191 and 0.752 ns against 0.940, 1.19 and 0.75 ns at
  tt, ss_hot and ff_cold). The offset walk's own length frame is taken at code 31 and serves as
  that code's reading.
- The offset walk runs at a 6 ps limit, and on the nominal run only. Over the 32 codes at tt
  every step came within 0.06 ps of the 4 ps walk, while a 10 ps limit moved single steps by up
  to 0.13 ps.
- The cross-check takes a frame at each threshold and then goes out 1, 2.5, 5 and 10 ps on the
  side where q has not flipped yet, so a flip within 1 ps costs two frames instead of three and
  is bracketed as finely as before.
- The level frames run at a 20 ps step limit. They sit in the middle of a bin, 6.5 ps or more
  from the nearest threshold, and a 20 ps limit reads thresholds within 1.5 ps of a 10 ps one.
- A word that is not a thermometer code no longer stops the run. It reads no level, and the
  bench prints the number of such words as level_bubbles.

We tried and left out a 20 ps step limit (single cell steps moved by up to 1 ps against 10 ps),
40 ps with trtol=1 (up to 0.5 ps) and `.option bypass=1`, which cut the load time but moved
every threshold by 0.35 ps and the offset bank's reach by up to 0.44 ps (tt, nominal).

## Resolution

A threshold read at the 10 ps limit moves with the position of the edges on the time grid.
Moving D from +36.44 to +36.72 ps moved q6's reading by 0.5 ps (ff_cold sample 1, frames at
trim codes 8 8 10 8 12 10 12 11). We therefore take 0.5 ps as the resolution of a threshold and
of a step. A step can also move by one trim unit when the walk reads two codes almost equally
far from 15 ps, because the search then picks the other one.

## Before and after

Before: third clean-clone CI run, commit 7ed8f56. After: `signoff sim signoff/gemline.toml tdc
--corner tt,ss_hot,ff_cold -j 1` on commit 3b559cd, with the loop and model benches of other
designers running beside it (load about 8 on the 8 cores). Schematic in both. Commit 773693d
then moved the level frames to 20 ps and shortened the frames' tails. Its nominal runs at the
three corners and sample 2 at tt (scratch runs with the same headers) printed every figure
exactly as 3b559cd did, and they are the last rows of the CPU tables.

| Corner | Figure | Before | After |
|---|---|---|---|
| tt | nominal: step_min, step_max (ps) | 14.36, 16.29 | 14.42, 16.15 |
| tt | nominal: trim reach down, up (ps) | 13.87, 12.14 | 13.88, 12.08 |
| tt | nominal: offset range (ps) | -77.32, +69.74 | -77.27, +69.73 |
| tt | nominal: offset step min, max (ps) | 4.42, 4.91 | 4.41, 4.92 |
| tt | samples: step_min, step_max (ps) | 13.96, 16.12 | 13.95, 16.00 |
| tt | sample 1: arbiter disagreement (ps) | 1.34 | 0.63 |
| ss_hot | nominal: step_min, step_max (ps) | 14.11, 15.46 | 14.06, 15.36 |
| ss_hot | nominal: trim reach down, up (ps) | 18.34, 15.98 | 18.35, 16.13 |
| ss_hot | nominal: offset range (ps) | -84.34, +75.64 | -84.30, +75.64 |
| ss_hot | nominal: offset step min, max (ps) | 4.85, 5.39 | 4.88, 5.39 |
| ss_hot | samples: step_min, step_max (ps) | 13.65, 16.12 | 13.55, 16.22 |
| ss_hot | sample 1: arbiter disagreement (ps) | 1.78 | 1.83 |
| ff_cold | nominal: step_min, step_max (ps) | 13.96, 15.97 | 13.80, 15.91 |
| ff_cold | nominal: trim reach down, up (ps) | 11.11, 9.40 | 11.22, 9.30 |
| ff_cold | nominal: offset range (ps) | -66.77, +60.62 | -66.73, +60.61 |
| ff_cold | nominal: offset step min, max (ps) | 3.22, 4.32 | 3.24, 4.34 |
| ff_cold | samples: step_min, step_max (ps) | 13.84, 16.24 | 13.62, 16.16 |
| ff_cold | sample 1: arbiter disagreement (ps) | 1.55 | 1.81 |

Every run gave nine levels and a monotonic trim walk, before and after. Of the 180 judged
figures of the 33 runs, 174 moved by 0.2 ps or less. The other six are within the resolution
above:

- ss_hot sample 1: cell 1 read 13.8 ps at trim code 3 and 16.1 ps at code 4, and the search took
  code 4 where it had taken code 3, so step_min went from 13.66 to 14.02 ps and step_max from
  15.61 to 16.11 ps.
- ff_cold sample 10: cell 0 took code 11 in place of 12 (14.5 against 15.6 ps in the walk), so
  step_max went from 15.82 to 15.06 ps and step_min by -0.23 ps.
- ff_cold sample 1: with the same trim codes, q6's threshold from the frame at +36.7 ps read
  0.52 ps lower, so step_min went from 14.14 to 13.62 ps. The same frame puts q6's and q7's
  flips 1.75 and 1.81 ps above their thresholds, hence the larger arbiter disagreement.
- ff_cold sample 8: step_min moved by +0.24 ps.

The ff_cold nominal run took trim code 10 for cell 4 in place of 11, and its steps stayed within
0.16 ps. The arbiter disagreement at tt moved from 1.34 to 0.63 ps. A scan at 0.5 ps spacing put
q3's flip 0.69 ps below its threshold with the old timing and 0.23 ps below with the new one, so
most of the old figure came from its coarser bracket between 1 and 2.5 ps.

### CPU

cpu_s as each run prints it. The after runs shared the machine as heavily as CI does, so the
Newton iterations that ngspice counted are given as well, for tt, from scratch runs of the old
and new bench with the same headers.

| Corner | Run | Before (CPU-s) | After (CPU-s) |
|---|---|---|---|
| tt | nominal | 171.5 | 101.1 |
| tt | sample 1 | 189.8 | 84.3 |
| tt | samples 2 to 10 | 32.1 to 42.9 | 25.4 to 41.4 |
| ss_hot | nominal | 180.5 | 101.2 |
| ss_hot | sample 1 | 259.5 | 88.8 |
| ss_hot | samples 2 to 10 | 34.0 to 55.7 | 34.0 to 52.5 |
| ff_cold | nominal | 176.2 | 162.4 |
| ff_cold | sample 1 | 275.4 | 148.6 |
| ff_cold | samples 2 to 10 | 45.1 to 62.8 | 33.6 to 57.1 |
| all | 33 runs | 2,506 | 1,794 |
| tt, ss_hot, ff_cold | nominal, 773693d | 171.5, 180.5, 176.2 | 59.9, 71.6, 105.1 |
| tt | sample 2, 773693d | 32.1 | 29.2 |

The whole `signoff sim` command of the after runs took 1,784 s of user CPU.

| Run | Iterations before | Iterations, 3b559cd | Iterations, 773693d |
|---|---|---|---|
| tt nominal | 59,875 | 34,174 | 29,838 |
| ss_hot nominal | not counted | 36,067 | 31,979 |
| ff_cold nominal | not counted | 31,847 | 27,652 |
| tt sample 1 | not counted | 28,984 | not counted |
| tt sample 2 | 16,045 | 10,153 | 9,879 |

On an idle core an iteration costs about 1.9 ms (tt, frame reader of the bench), so a plain
sample needs about 20 CPU-s and a nominal run about 60 CPU-s. With the machine loaded as in CI
an iteration costs 3 to 4 ms, and a sample took 25 to 57 CPU-s.

The planted arbiter swap (tests/faults/tdc_arbiter_swap.patch) reruns the nominal run at each
corner. On a patched copy of 773693d at tt it printed levels = 2 and level_bubbles = 7, so
tdc_levels failed, in 70.9 s of user CPU for the whole `signoff sim` command.
