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
