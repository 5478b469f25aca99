# The loop bench's preparation from the model bench's fit

## What the loop bench repeated

Before its loop runs, the loop bench swept the ring itself: five coarse bands and up to five
fine ones in the core at DAC 32, the chosen band's ends at DAC 0 and 63 at 50 and at 223
steps a cycle, and a tied run of three frames at 223 steps for the tied skew and the REF
path's delays. In the CI run of 4551f9b these cost 223 s (tt), 196 s (ss_hot) and 330 s
(ff_cold) of ngspice CPU for the sweeps and ends, and 72, 83 and 98 s for the tied runs.
The model bench at the same corner measures the same things on the same netlists: the
bands alone and scaled to the core by its free-running frames, the DAC's curve in the chosen
band, and a 625 MHz core run with a tied frame, whose REF path it already timed for
dac_delay_s. The loop bench already read that bench's fit (benches/model.py, shared_fit).

The lock code that the loop bench derived from its own sweep also started the runs in lock
0.9 to 2.1 codes below where the twin settled (tt 26.30 against 27.14, ss_hot 23.61
against 25.71, ff_cold 34.63 against 35.50), while the model's own injected lock code in the
same fit read 26.96, 24.61 and 34.97 (params_625.json of that run).

## Change

- The band is the one nearest 625 MHz at DAC 32 among the bands in the fit, the ring at DAC
  0, 32 and 63 is the fit's, and the runs in lock start at the model's injected lock code
  rounded (frames.lock_code). The closure and settling runs start one code above it, as
  before. The same bands were chosen at all three corners (46, 58, 21).
- The tied skew is the fit's tied_skew_s, from the 625 MHz core run's tied frame, and the
  REF path's delays (ref_inj, start and clk_ref after REF, clk_rt after start, clk_ref after
  clk_rt) come from the same core run, which now saves ref_inj and clk_rt too
  (benches/model.py, ref_path). The model bench writes them into fit.json beside the
  parameters, and a fit without them is not shared.
- The settling run's stand-in ring follows the DAC through a first-order lag fitted at the
  corner (below).

## Runs

Scratch runs of the loop bench with signoff's settings on the netlists of the CI run of
4551f9b, reading that run's model fit (/work/runs/pair2), first with the band, points and
lock code from the fit alone (own tied run, transistor TDC in the settling run):

| Corner | Start code (was) | DJ (was) | step_error_pct (was) | locked | Twin settles at |
|---|---|---|---|---|---|
| tt | 27 (26) | 7.80 ps (15.34) | 7.2 % (6.9) | 1 | 27.50 |
| ss_hot | 25 (24) | 20.88 ps (28.52) | 18.5 % (6.5) | 1 | 26.14 |
| ff_cold | 35 (35) | 9.12 ps (9.12) | 3.4 % (3.4) | 1 | 35.50 |

At ss_hot the twin moved its DAC down a code in frames 5 and 6 where the stepped run did
not, and the model, replaying both runs' codes, puts that code's effect a frame later than
the transistors (3.2 and 7.8 ps against 6.7 and 2.2 ps), so the phase step's error rose to
18.5 % of the 30.3 ps peak; the row's limit is 20 %. The twin's frame errors there fall by
about 2 ps a frame at a fixed code (signoff/pending ``ring_band_float``).

## A stand-in TDC in the settling run, tried and dropped

The settling run at ss_hot and ff_cold costs 350 to 540 CPU-s, most of it in the extracted
TDC, so a stand-in TDC was tried there, its eight thresholds set to those that the TDC's
calibration read on the extracted TDC at the corner (XSPICE delays and flip-flops behind
input bridges). The settling run then took 69 to 82 CPU-s, but at ss_hot it did not lock
within its 51 frames (scratch runs, /work/runs/pair2): the stand-in read codes that its
thresholds do not give.

- With the bridges switching at a fixed 0.9 V it read -2 at frame errors of -12.6 to -15.5
  ps, between the thresholds of -25.5 and -10.4 ps. The stand-in divider's start edge is slow
  (734 ps from 20 to 80 %, against 385 ps for stop, in a debug rerun of the settling deck), so
  at 1.71 V start crossed 0.9 V 28.5 ps after half the supply and stop 14.4 ps after.
- With the bridges at half the supply it read 0 for frame errors from -17.3 to 0 ps, and -2
  or +2 elsewhere. An XSPICE bridge turns an analog crossing into an event at the next analog
  time point, and at the settling run's 50 steps a cycle those are up to 32 ps apart, so the
  two edges' events land on time points and not on their crossings. The same quantisation
  once made the stand-in divider's injected edge hunt (doc/notes/loop-settling-ff-cold.md).

A stand-in that resolved a frame error to a picosecond at that step would have to compare
the edges in the analog domain. A track-and-hold of the delayed stop edge at the delayed start's
crossing, in B-sources behind lossless lines, was tried in a scratch deck of one cell at 1.71 V
with the stand-in divider's edge rates: it held 0.846 V for every frame error from -14 to -6 ps
about its -10 ps threshold, so the held level did not show the frame error, and the cause was not
looked for. The stand-in TDC was dropped, and the settling run keeps the extracted TDC.

## The stand-in ring's lag

The stand-in ring's stage current followed the DAC at once, so its period settled 63 % of a
DAC step 1.25 ns after it at ss_hot against 3.03 ns for the transistor ring (the bench's DAC
step check, DAC 29 to 21). Its current now passes a first-order lag, ro_tau, fitted to that
check at the corner: the transistor ring's 63 % time less the unlagged stand-in's (1.78 ns at
ss_hot, 0.48 ns at ff_cold), and the check is printed again with the lag (3.21 ns at ss_hot).
The check runs before the settling run, which then takes the lagged ring.

## CI

The clean-clone CI run of fc916c3 gave the figures of the scratch runs above at every corner,
with the tied skew and REF path from the fit: locked 1, 1 and 1; DJ 7.80, 20.88 and 9.11 ps;
step error 7.2, 18.5 and 3.4 %; offset codes 17, 15 and 19 (19 at ff_cold, where the fit's tied
skew of -0.41 ps lies nearer code 19's zero bin than the loop's own tied run's -0.54 ps did).
The settling runs locked after 35 (ss_hot) and 38 (ff_cold) trace rows, and at ss_hot their
last seven frame errors lay within -8.8 to +4.4 ps beside the twin's -13.9 to +3.3 ps. The loop
bench cost 5,500 CPU-s against 6,368 in the run of 4551f9b (doc/cpu_times.md).
