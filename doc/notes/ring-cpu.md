# ring bench CPU

The ring bench runs three ngspice sessions a run. The corner session runs bands 0 and 63 at DAC
codes 0 and 63 to size every later window. The sweep session steps 16 bands through each of 8
transients, two codes by four groups, for the 128 points of ring_table.csv. The detail session
runs the band nearest 625 MHz at several codes and supplies, the DAC step and the mux skew runs.
signoff runs it at every corner at -40 and 125 C, six runs in all.

## Where the time goes

We counted the time points of every run from its wrdata files (one row a point) and timed the
decks of the CI run of 692466f again with signoff's start-up file (tt, 125 C, schematic):

| Session | Transients | Time points | Share of the points |
|---|---|---|---|
| corners | 4 | 5,004 | 4 % |
| sweep | 8 | 88,303 | 72 % |
| detail | 14 | 29,490 | 24 % |

Device evaluation is three quarters of the analysis time, and Newton takes about four iterations
a point. Reading the netlist costs about 1 s and a reset about 0.3 s, so the number of sessions
and resets does not matter. The cost is the number of time points, and that is set by the
50 steps a cycle of the sweep, the 100 steps a cycle of the detail runs and the cycles that each
figure averages.

## Changes

- A band point is measured from 1 cycle after its band switch in place of 2, over the same
  window of 7.2 predicted periods. On the CI waves of all six runs the first period after a
  switch is off by 3,250 ppm rms, and the second, third and fourth by 470 to 473 ppm rms, the
  same as every later period (mean 32 to 82 ppm). Each sweep transient is 12.5 % shorter.
- The run at DAC code 40 is gone. Its period was computed and never used.
- The supply run at the corner's own supply is the code-32 run, with the same parameters, step
  and start, so the duty cycle is taken from its first 16 periods. On the CI waves this gave
  duty_pct equal to 0.001 % at all six runs. Where the supply is none of 1.71, 1.8 and 1.89 V,
  the code-32 run is still made.
- Every ring deck uses KLU, except those that run .noise, which KLU breaks (the model bench's
  noise decks pass klu=False). The waves agree with the default solver's to round-off, and every
  detail figure but dac_settle_ns printed the same digits.
- The sweep and detail sessions run at the same time. This cuts the wall time of a run, 6.0 to
  6.5 min in CI, to 4.4 to 5.2 min, and leaves its CPU time alone.

## Resolution

The period of a settled ring at 50 steps a cycle scatters by 470 ppm rms from one cycle to the
next, because the edges fall at different places on the time grid. A rerun whose band switches
fall at other times therefore reads the 128 points 250 to 390 ppm rms apart, and up to 0.15 %
for single points (tt, 125 C and ff_cold, -40 C, old against new). We take 0.1 % as the
resolution of a point. It is 0.07 to 0.1 percentage points of dac_span_pct and of a band step,
and for overlap_pct, a least value over 63 pairs, it is about 1.5 points. A dac_settle_ns read
from periods with 100 steps a cycle moves by up to 0.06 ns when the waves move by round-off.

## Before and after

Before is the CI run of 692466f. After is `signoff sim signoff/gemline.toml ring --corner C --at
temp=T`, one run at a time, with other benches running on the machine. Both are schematic,
and each cell gives before, after.

| Figure | tt, -40 C | tt, 125 C | ss_hot, -40 C | ss_hot, 125 C | ff_cold, -40 C | ff_cold, 125 C |
|---|---|---|---|---|---|---|
| fmin_mhz | 337.91, 337.90 | 336.17, 336.21 | 240.97, 240.96 | 251.50, 251.51 | 484.78, 484.77 | 448.41, 448.46 |
| fmax_mhz | 900.27, 900.52 | 899.00, 899.06 | 703.99, 703.64 | 728.86, 728.61 | 1186.85, 1186.84 | 1092.11, 1092.09 |
| overlap_pct | 62.60, 62.81 | 49.65, 50.32 | 49.91, 50.28 | 31.68, 32.35 | 69.12, 67.50 | 63.14, 63.62 |
| range_ratio | 2.664, 2.665 | 2.674, 2.674 | 2.922, 2.920 | 2.898, 2.897 | 2.448, 2.448 | 2.435, 2.435 |
| band_step_max_pct | 2.65, 2.62 | 2.92, 2.91 | 3.03, 3.01 | 3.21, 3.18 | 2.41, 2.50 | 2.61, 2.64 |
| band_step_min_pct | 0.90, 0.90 | 0.87, 0.90 | 0.99, 0.95 | 0.95, 0.97 | 0.81, 0.81 | 0.73, 0.76 |
| detail_band | 46, 46 | 47, 47 | 60, 60 | 58, 58 | 22, 22 | 29, 29 |
| dac_span_pct | 7.61, 7.68 | 6.69, 6.68 | 6.07, 6.15 | 4.97, 5.00 | 9.05, 9.09 | 8.56, 8.60 |
| ps_per_code_low | 2.128, 2.128 | 1.839, 1.839 | 1.689, 1.689 | 1.371, 1.371 | 2.492, 2.492 | 2.389, 2.389 |
| ps_per_code_high | 1.714, 1.714 | 1.463, 1.463 | 1.340, 1.340 | 1.126, 1.126 | 1.959, 1.959 | 1.836, 1.836 |
| supply_shift_pct | 3.24, 3.24 | 1.34, 1.34 | 4.75, 4.75 | 2.53, 2.53 | 2.59, 2.59 | 1.41, 1.41 |
| dac_settle_ns | 1.403, 1.399 | 2.662, 2.662 | 1.452, 1.452 | 2.269, 2.269 | 1.389, 1.449 | 2.607, 2.614 |
| mux_skew_ps | 2.96, 2.96 | 3.31, 3.31 | 3.88, 3.88 | 2.72, 2.72 | 1.33, 1.33 | 5.45, 5.44 |
| duty_pct | 49.79, 49.79 | 52.73, 52.73 | 48.65, 48.65 | 52.21, 52.21 | 50.32, 50.32 | 53.11, 53.11 |
| power_mw | 1.469, 1.469 | 1.551, 1.551 | 1.331, 1.331 | 1.377, 1.377 | 1.705, 1.705 | 1.818, 1.818 |
| f_detail_mhz | 620.66, 620.66 | 628.09, 628.09 | 659.75, 659.75 | 637.97, 637.97 | 621.22, 621.22 | 634.34, 634.34 |

Every figure stayed within the resolution above. Note that two rows sit on their limits within
that resolution at ss_hot, 125 C: band_step_max_pct (3.21 before, 3.18 after, at most 3) and
dac_span_pct (4.97 before, 5.00 after, at least 5). Their verdicts there depend on the numerical
scatter of the sweep, not on the circuit.

### CPU

The ngspice CPU is the bench's own print, and the time points are counted as above.

| Run | tt, -40 C | tt, 125 C | ss_hot, -40 C | ss_hot, 125 C | ff_cold, -40 C | ff_cold, 125 C |
|---|---|---|---|---|---|---|
| ngspice CPU (s) | 380.1, 376.2 | 362.4, 402.0 | 384.5, 397.5 | 377.6, 356.2 | 385.4, 363.4 | 351.6, 326.6 |
| time points | 122,502, 108,357 | 122,797, 108,599 | 132,079, 116,758 | 128,575, 113,660 | 117,481, 104,103 | 117,572, 104,000 |
| user CPU of `signoff sim` (s) | 376.5 | 402.0 | 397.5 | 356.6 | 363.7 | 326.7 |
| wall time (min:s) | 5:07 | 5:12 | 5:01 | 4:44 | 4:49 | 4:23 |

The CPU a point was 15 to 25 % higher during our runs than during CI, so the printed CPU hides
the cut. To compare on equal terms we ran the old and new sweep decks of tt, 125 C at the same
time, and then the two detail decks, each pair side by side on the loaded machine:

| Session | Old (CPU-s) | New (CPU-s) |
|---|---|---|
| sweep | 334.7 | 294.8 |
| detail | 118.7 | 111.0 |

So a run costs about 10 % less than before, and the 11.6 % fewer time points account for nearly
all of it. KLU saved 1.4 s of factoring and solving in a 45 s sweep transient, about 3 %, which
is within the scatter of the load.

## Target

The target of 3 CPU-minutes a run is missed. A run still needs about 330 to 400 CPU-s on the
loaded machine, and we found no further cut that leaves the figures within their resolution.
We tried and left out the following. The first two ran group 0 of the sweep at code 0 (tt,
125 C, schematic) against the same deck at 50 steps a cycle, both without signoff's start-up
file, and the third reads the CI waves.

1. A coarser step. 35 steps a cycle cut the time points by 19 % and moved all 16 points by
   -1,570 to -2,490 ppm, and 25 steps cut 27 % and moved them by -3,860 to -5,960 ppm. The step
   sets a bias of the ring's frequency, so it cannot change under a 0.1 % resolution.
2. `.option bypass=1`, which skips devices whose voltages did not move. It took the same
   number of iterations (46,889 against 46,938) and moved every point by +1,400 to +2,280 ppm.
3. A DAC step run that ends 20, 15 or 12 periods after the step in place of 30, read from the
   CI waves. dac_settle_ns moved from 2.662 to 2.813, 2.861 and 2.815 ns (tt, 125 C) and from
   2.269 to 2.751, 2.925 and 2.971 ns (ss_hot, 125 C), because the period still creeps after the
   fast part of the step.

Fewer measured cycles a band would cut the sweep in proportion but widen the scatter of every
point, so we did not try it then. The sweep was later cut to a shorter hold and window a band,
with the corner and detail runs shortened (ring-cpu-sweep.md and ring-band-history.md).
