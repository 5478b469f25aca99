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
- The settling run at ss_hot and ff_cold takes a stand-in TDC too, its eight thresholds
  those that the TDC's calibration read on the extracted TDC at the corner at the chosen
  trims and offset code (benches/standins/vernier_tdc.spice, loop.fit_tdc). The settling
  run's TDC inputs come from the stand-in divider's bridges, so the TDC's load never shaped
  them; its arbiters' resolution is what the stand-in leaves out, and the ten transistor
  frames beside it still check every count against the extracted TDC.

## Runs

Scratch runs of the loop bench with signoff's settings on the netlists of the CI run of
4551f9b, reading that run's model fit (/work/runs/pair2), first with the band, points and
lock code from the fit alone (own tied run, transistor TDC in the settling run):

| Corner | Start code (was) | DJ (was) | step_error_pct (was) | locked | Twin settles at |
|---|---|---|---|---|---|
| tt | 27 (26) | 7.80 ps (15.34) | 7.2 % (6.9) | 1 | 27.14 |
| ss_hot | 25 (24) | 20.88 ps (28.52) | 18.5 % (6.5) | 1 | 26.14 |
| ff_cold | 35 (35) | 9.12 ps (9.12) | 3.4 % (3.4) | 1 | 35.50 |

At ss_hot the twin moved its DAC down a code in frames 5 and 6 where the stepped run did
not, and the model, replaying both runs' codes, puts that code's effect a frame later than
the transistors (3.2 and 7.8 ps against 6.7 and 2.2 ps), so the phase step's error rose to
18.5 % of the 30.3 ps peak; the row's limit is 20 %. The twin's frame errors there fall by
about 2 ps a frame at a fixed code (signoff/pending ``ring_band_float``).
