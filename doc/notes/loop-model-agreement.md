# Model against transistors after REF steps

The loop bench compares the frame model (model/frames.py) with the transistor loop after a 30 ps
REF phase step and, at tt, after a REF period step worth three DAC codes a frame. The model is
built in the bench from the same corner's band choice, TDC calibration and tied run, and starts
from the transistor run's DAC code, accumulator fraction and frame error in the frame before the
step. step_error_pct is the largest frame difference over the following frames, as a percentage
of the transistors' largest departure from that first frame. The DAC's settling time constant is
not measured by the loop bench and keeps the model's tt value of 2.1 ns.

At tt (run tt1, schematic, ring_osc of fec14fa) the phase step agreed to 13.7 %. The frequency
step missed the 20 % limit by a hair, at 20.1 %:

| Frame | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| transistors (ps) | -6.2 | -47.1 | -31.3 | -33.1 | -27.0 | -20.7 | -21.9 | -14.0 |
| model (ps) | -6.2 | -47.8 | -39.5 | -33.9 | -25.6 | -20.0 | -20.0 | -20.0 |

The whole difference sits in frame 2, the first frame after the DAC stepped down one code. The
model gives that frame 60 % of a code's 13.6 ps, from the code's arrival 3.1 ns into the frame and
the 2.1 ns settling, but the transistors moved by 16.6 ps, more than a whole code. From frame 3 on
the two agree within 1.9 ps until the next code step at frame 7.

At ss_hot on the earlier ring_osc (run ss5, schematic) the phase step gave 58.9 %. The 30 ps step
moved the frame error at the TDC's pins by only 17 ps, and the DAC step that followed left the
frame error where it was, while the model, fitted to the free-running ring, expected a full code.
On fec14fa (run ss6, schematic) the step moved the frame error by 31.2 ps and the error fell to
21.3 %, again just over the limit:

| Frame | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| transistors (ps) | -9.1 | -40.3 | -5.8 | -15.8 | -15.6 | -6.0 | -11.5 | -12.2 |
| model (ps) | -9.1 | -39.1 | -9.1 | -9.1 | -9.1 | -9.1 | -9.1 | -9.1 |

The DAC code stays at 28 through frame 4 in both, yet the transistors' frame error moves by 10 ps
between frames 2 and 3. It then reads -1 twice and takes the DAC to 27 at frame 5, which the
model, reading 0, does not. The step runs take 32 steps a ring cycle (50 ps), so we repeated the
phase step at 223 steps a cycle from the same state (scratch run, ss_hot, schematic, model
thresholds taken from the zero bin and window that the bench printed). It gave 29.4 %: the frame
error sat 6 to 10 ps lower than in the coarse run, the TDC read -1 in every frame but the step's,
and the DAC walked from 27 to 25 while the model held still. The fine step does not cure the
disagreement, and the two steps differ in where the frame error settles at ss_hot.

At ff_cold (run ff1, schematic) the phase step gave 40.0 %:

| Frame | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| transistors (ps) | -7.8 | -37.2 | 4.8 | 8.3 | 8.8 | -2.1 | -9.0 | 3.6 |
| model (ps) | -7.8 | -37.8 | 4.0 | 9.6 | 9.6 | 9.6 | -2.2 | -7.8 |

Both step the DAC down one code after the step and back up later, but the transistors take the
code back one frame earlier than the model. That single frame gives the whole 11.7 ps difference.
Starting the model from the transistor run's own state was meant to remove this sub-code
sensitivity, and it still shows when the frame errors lie near a TDC threshold (the zero bin ends
near +7 ps at ff_cold).

## Attempt 2: the DAC's response measured on the transistor loop

The model's DAC step is set by the free-running ring's gain and by a share of the first frame
that comes from the clk_ref delay and the 2.1 ns settling constant. We measured both on the
transistor loop instead. For every frame of the saved finder, trimmed, phase step and (at tt) closure runs
(the first three rows left out as arming, the phase step's two frames corrected by the known
30 ps), we fitted the change of frame error to the DAC code's change in that frame and in the
frame before, plus a constant drift a frame, by least squares. The fitted gain and the share of
the first frame replace the model's gain (dac_gain and dac_curve scaled together so that the code
at the found lock code is worth the fitted figure) and its share (dac_tau_s set to zero and the
code's arrival placed so that Params.share() gives the fitted share).

| Corner (run) | Code steps in the fit | Fitted gain (ps/code) | Model gain (ps/code) | Fitted share | Model share | Fit residual rms (ps) |
|---|---|---|---|---|---|---|
| tt (tt1) | 4 | 13.1 | 13.9 | 0.81 | 0.60 | 1.3 |
| ss_hot (ss6) | 6 | 7.7 | 9.8 | 0.79 | 0.47 | 3.5 |
| ff_cold (ff1) | 7 | 17.2 | 17.5 | 0.73 | 0.68 | 1.2 |

At tt and ff_cold the gain under injection is within 6 % of the free-running figure, and the
first frame sees more of a new code than the model gave it. At ss_hot the fit is poor, because
the frame error wanders by several ps in frames where the code does not change.

The step errors below were recomputed offline on the saved transistor traces of runs tt1, ss6
and ff1 (loop bench, schematic, nominal devices, the loop bench takes no seed). The model was
rebuilt from the same runs' saved band sweeps and tied run. The TDC thresholds at each offset
code are not saved, so those at the chosen code were rebuilt from the printed zero bin and window
and the cell steps of the saved TDC walk. The rebuilt model reproduces attempt 1's model sequences
exactly at tt and ff_cold. The frame errors recomputed from the saved waves of ss6 and ff1 differ
from the printed ones by up to 0.1 ps, which gives 21.1 % instead of 21.3 % at ss_hot. We have not
traced that difference.

| Corner | Attempt 1 | Attempt 2 |
|---|---|---|
| tt, phase step | 13.7 % | 13.7 % |
| tt, frequency step | 20.1 % | 18.6 % |
| ss_hot, phase step | 21.1 % | 21.1 % |
| ff_cold, phase step | 40.0 % | 39.2 % |

With the share alone (the gain left at the free-running figure) the tt frequency step gives
14.6 %. The ss_hot and ff_cold failures do not come from the DAC.

## Attempt 3: the TDC code of the state frame

At ff_cold the state frame (the one before the step) has a frame error of -7.8 ps. The
transistor TDC read 0 there, while the model's threshold between -1 and 0 lies at -7.4 ps, so the
model read -1 and entered the step with its accumulator four sixteenths lower. That is what
brought the DAC back one frame late. We now start the model's accumulator so that after the
state frame it holds what the transistors' accumulator held, which takes the TDC code of that
frame from the transistor run. This is the same as starting from the
row after the state frame and needs no new run.

| Corner | Attempt 3 alone | Attempts 2 and 3 |
|---|---|---|
| tt, phase step | 13.7 % | 13.7 % |
| tt, frequency step | 20.1 % | 18.6 % |
| ss_hot, phase step | 21.1 % | 21.1 % |
| ff_cold, phase step | 4.6 % | 3.8 % |

ff_cold with both changes (ff1, offline, schematic):

| Frame | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| transistors (ps) | -7.8 | -37.1 | 4.8 | 8.3 | 8.8 | -2.1 | -8.9 | 3.7 |
| model (ps) | -7.8 | -37.8 | 4.6 | 9.3 | 9.3 | -3.1 | -7.8 | 4.6 |

At tt the remaining 18.6 % is again a threshold crossing. In frame 4 of the frequency step the
transistors sat at -27.0 ps and read -2, while the model sat at -24.1 ps and read -1 (the
threshold is at -26.4 ps), so the model's step to code 25 came one frame after the transistors'.

## Still open at ss_hot

Neither change touches ss_hot, where the model holds at -9.2 ps after the step and the
transistors go to -5.7, -15.7 and -15.7 ps with the DAC code unchanged. The 30 ps step seems to
spread over two frames, as if the injected edge did not fully reset the ring's phase, and the
saved trimmed and finder runs at ss_hot also wander by 3.5 ps rms with no code change. The frame
model has no term for either. We also tried a constant drift a frame, fitted with the DAC figures
above and fed to follow() as a ramp of dac_steps. It made every corner worse (tt 25.5 %, ss_hot
21.9 %, ff_cold 54.8 %), so it was dropped.

Because no attempt meets 20 % at every corner, benches/loop.py is unchanged and the bench still
gives the attempt 1 figures. The next step is a partial-injection term in model/frames.py, which
belongs to the model owner.

## Twin-referenced metric

The metric is now the stepped run less its twin, with the model replaying the transistors' codes.
Its attempts 1 and 2 (runs in lock from the settling run's lock code, then from the expected
code) are recorded in signoff/pending's history; attempt 3, the echo and the injection offset
read at the injected lock code, met the limit at every corner (6.9, 6.5 and 3.4 %) and is in
doc/notes/model-echo-at-lock.md.
