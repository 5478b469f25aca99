# tdc bench CPU, second pass

The tdc bench keeps one interactive ngspice session a run and reads every threshold from a
single frame, a transient from the operating point (tdc-bench-cpu.md). A nominal run makes 61
frames: the length frame, 15 frames of the trim walk, three for the trimmed thresholds, nine
level frames and 32 frames of the offset walk. A sample makes 19, and sample 1 adds 18 to 22
retimed frames of the arbiter cross-check. Each frame costs 0.7 to 2.5 CPU-s, so the CPU of a
run is the number of frames times the time points of a frame.

## Where the time goes

ngspice's own timing of six trim-walk frames and five offset frames at tt (scratch session on the
CI netlist of 692466f, schematic, nominal) split the analysis time as follows:

| Part | Default solver (s) | KLU (s) |
|---|---|---|
| device evaluation | 17.36 | 17.36 |
| matrix factoring | 2.64 | 1.79 |
| matrix solving | 1.23 | 0.52 |
| whole transient analysis | 23.14 | 22.17 |

Newton took 6,101 iterations for these 11 frames. The thresholds and offset readings agreed to
0.001 ps between the two solvers.

## Changes

- The deck uses KLU. The earlier note saw no gain from KLU a frame. We measured 1.6 s less
  factoring and solving in 23 s of analysis, about 7 %, with every reading the same.
- The first edge of a frame comes 0.03 ns after time zero in place of 0.1 ns. Before it the
  circuit sits at its operating point, and the time steps there are wasted. With the earlier
  start the same 11 frames needed 6,103 iterations with KLU, with the later one 5,895, and every
  threshold and offset reading was the same to 0.001 ps.

These two changes also apply to the TDC of the model bench and to tdc.calibrate(), which the
loop bench calls.

## Before and after

Commit 202d78c took the estimated wire loads out of the TDC schematic, so the CI run of 692466f
no longer shows the circuit that the bench now simulates. We therefore ran the old bench
(commit 3f81427) and the new one side by side on the same headers and netlists, those of the
run below (the TDC schematic of 202d78c, before 5f95f46 widened its lines), with one ngspice process each (schematic, nominal and sample 1 at each corner). Both
printed the same digits for every figure:

| Figure | tt | tt, sample 1 | ss_hot | ss_hot, sample 1 | ff_cold | ff_cold, sample 1 |
|---|---|---|---|---|---|---|
| step_min_ps | 14.12 | 14.10 | 14.01 | 13.97 | 14.22 | 13.81 |
| step_max_ps | 15.84 | 15.82 | 15.31 | 16.02 | 15.66 | 15.67 |
| trim_monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| trim_reach_down_ps | 13.91 | 13.99 | 18.28 | 17.91 | 11.12 | 11.20 |
| trim_reach_up_ps | 11.98 | 12.30 | 16.23 | 16.42 | 9.56 | 10.08 |
| levels, level_bubbles | 9, 0 | | 9, 0 | | 9, 0 | |
| ofs_range_neg_ps, ofs_range_pos_ps | -76.72, 69.17 | | -83.74, 74.97 | | -66.17, 60.17 | |
| ofs_step_min_ps, ofs_step_max_ps | 4.31, 4.89 | | 4.85, 5.36 | | 3.04, 4.32 | |
| ofs_monotonic | 1 | | 1 | | 1 | |
| arbiter_disagreement_ps | | 1.76 | | 1.82 | | 1.77 |

| Run | Old (CPU-s) | New (CPU-s) |
|---|---|---|
| tt, nominal | 53.5 | 51.0 |
| tt, sample 1 | 52.3 | 45.0 |
| ss_hot, nominal | 97.5 | 96.9 |
| ss_hot, sample 1 | 83.6 | 80.0 |
| ff_cold, nominal | 99.6 | 71.1 |
| ff_cold, sample 1 | 116.5 | 89.7 |
| all six | 503.0 | 433.7 |

The six pairs cost 14 % less in all. The spread from pair to pair (1 to 29 %) is the load of
the machine, which another designer's runs changed from minute to minute.

All 33 runs of the new bench, `signoff sim signoff/gemline.toml tdc --schematic --corner
tt,ss_hot,ff_cold -j 2`, printed cpu_s as follows. The CI column is the old bench on the old
schematic, for reference only:

| Corner | Run | CI run of 692466f (CPU-s) | New (CPU-s) |
|---|---|---|---|
| tt | nominal | 77.6 | 90.7 |
| tt | sample 1 | 64.9 | 96.0 |
| tt | samples 2 to 10 | 20.8 to 26.4 | 35.1 to 49.1 |
| ss_hot | nominal | 86.0 | 94.2 |
| ss_hot | sample 1 | 86.9 | 94.4 |
| ss_hot | samples 2 to 10 | 25.4 to 38.0 | 32.0 to 48.5 |
| ff_cold | nominal | 115.3 | 68.0 |
| ff_cold | sample 1 | 83.9 | 131.1 |
| ff_cold | samples 2 to 10 | 28.4 to 31.9 | 27.4 to 47.8 |
| all | 33 runs | 1,264 | 1,640 |

The whole `signoff sim` command took 1,627 s of user CPU and 15 min 14 s. The nominal tt run
took 90.7 CPU-s there and 51.0 CPU-s beside one other run a few minutes later, so the load sets
these figures more than the bench does.

## Target

In the paired runs the new bench needs 51, 97 and 71 CPU-s for a nominal run at tt, ss_hot and
ff_cold, and 45, 80 and 90 CPU-s for sample 1. The plain samples took 27 to 49 CPU-s in the run
of all 33. The targets of one minute a nominal run and half a minute a sample are therefore met
only by the nominal run at tt and by a few plain samples, and missed elsewhere. We made three
attempts in this pass: KLU (7 % of the analysis time), the earlier first edge (3.4 % of the
iterations) and both together on six runs side by side (14 % less CPU). The frames are set by
what the rows need (tdc-bench-cpu.md), and the earlier pass already tried coarser steps, trtol
and bypass. We found nothing more that leaves every threshold within its 0.5 ps resolution.
