# Echo and injection offset read at the injected lock code

## Failure

model_agreement missed at ss_hot in the clean-clone CI runs of bb35fc6 and c1b775c: 27.0 %
against the limit of 20 % (phase step, stepped run less its twin on transistors against the model
replaying their TDC codes; extracted TDC, other blocks schematic). In the frame after the step the
transistors moved by +13.2 ps and the model by +5.0 ps. The model's echo coefficient came from
the model bench's 625 MHz core run, made at the free ring's lock code, DAC 43 in band 58, where
the injected frames sat at -145 to -197 ps, far from where the loop locks (DAC 25 to 26). The
echo there fitted kappa = 0.067.

## Cause

The echo depends on where the ring's own edge lies against the injected one. A scratch run of the
same core deck at ss_hot at DAC 26 (netlists and header of the CI run of c1b775c, run alone)
fitted kappa = 0.215, its injected frames at -12.9 to -25.4 ps; the fit at DAC 43 gave 0.067.
Replaying the CI run's transistor codes through the model with kappa set by hand gave 27.0 % at
0.067, 19.1 % at 0.2, 21.0 % at 0.3 and 24.9 % at 0.5 (offline, on the CI run's saved waves and
the model's parameters with kappa replaced). The injection offset moves with the operating point
too: -15.5 ps from the run at DAC 43, -26.6 ps from one at DAC 30.

## Fix (attempt 3 on the twin-referenced metric)

The model bench now makes the 625 MHz core run at the injected lock code. A finder core run at the
free ring's lock code (free frames, then three injected frames at 50 steps a cycle) gives the
injected level there; the model's lock code in the same band follows from it, and the full core
run (free, tied and seven injected frames, REF +20 ps and back, 100 steps a cycle) is made at that
code. kappa, the injection offset, the delays and the power come from that run. The finder's 50
steps leave its code a few codes below the lock code at 100 steps (DAC 30 at ss_hot, where the
model then locks at 25), so the full run sits within about 50 ps of lock instead of 150. The 500
MHz core run stays at the free ring's lock code.

| Corner | Finder code (band) | Core run code | Its injected frames (ps) | kappa | Injection offset (ps) |
|---|---|---|---|---|---|
| tt | 34 (46) | 29 | -69.1 -24.7 -46.4 -27.1 -9.8 -31.0 -30.4 | 0.034 (was 0.010) | 5.29 (was 8.69) |
| ss_hot | 43 (58) | 30 | -68.3 -44.6 -70.4 -49.2 -35.3 -60.5 -58.1 | 0.169 (was 0.067) | -26.6 (was -15.5) |
| ff_cold | 30 (22) | 36 in band 21 | -67.8 -16.8 -37.1 -17.6 1.2 -19.2 -18.7 | 0.008 (was -0.008) | 6.99 (was 9.52) |

These come from the model bench run beside the loop bench in /work/runs/pair (scratch, both
benches started by hand with signoff's environment and .spiceinit, on the netlists and headers
of the CI run of c1b775c, extracted TDC, other blocks schematic). The full run is made in the band
that a band search picks in the finder's model (at ff_cold band 21, one below the finder's band
22), or in the finder's band where that band was not measured.

The loop bench then gave, in the same scratch runs:

| Corner | step_error_pct | Before (CI run of c1b775c) | locked | DJ (ps) | In-lock runs started at DAC |
|---|---|---|---|---|---|
| tt | 6.9 (frequency step; phase step 6.6) | 9.6 (phase step 6.0) | 1 (closure run) | 15.34 (was 7.80) | 26 (was 27) |
| ss_hot | 6.5 | 27.0 | 1 | 28.52 (was 20.88) | 24 (was 25) |
| ff_cold | 3.4 | 3.4 | 1 | 9.12 | 35 |

At ss_hot the transistors' response was 0.0, -30.4, +7.1, -1.8, +0.5 ps and the model's 0.0,
-30.0, +5.1, -0.9, +0.1 ps. The new injection offset moves the expected lock code at 223 steps a
cycle from 24.72 to 23.61, further from the 25.71 that the twin settled at, and the twin's frames
drift by -2 ps a frame at a fixed code, so DJ rose to 28.52 ps, within the limit of 30 ps by 1.5
ps. The drift is the one that ring_band_float describes (a switched-off band capacitor's bottom
plate charging over hundreds of ns), and the expected code at every corner falls 0.9 to 2.1 codes
below where the twin settles (tt 26.30 against 27.14, ss_hot 23.61 against 25.71, ff_cold 34.63
against 35.50).

## Cost

The finder adds one short core run to each model fit: 36 s of ngspice CPU at ss_hot and 81 s at
ff_cold in the runs above. The loop bench no longer makes the model's block runs itself: in a
signoff run it reads the fit that the model bench at the same corner writes (doc/cpu_times.md).

The two paths give the same parameters: at tt, on the netlists and header of the scratch runs
above, the loop bench's own fit (model_parameters with no model bench beside it, 393 s of ngspice
CPU) gave kappa 0.0342 and an injection offset of 5.29 ps, as the model bench's shared fit did.
