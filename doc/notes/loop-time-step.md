# The fine step of the runs in lock, measured side by side

The runs started in lock (twin, phase step, frequency step, untrimmed) take a
maximum step of 7.17 ps, 223 steps a 625 MHz cycle, and cost 370 to 490 CPU-s
each in CI. An earlier check of coarser steps compared a rerun on the idle machine
with the same deck's CPU in CI, at another time; since the machine's speed moved by
up to 86 % between CI runs (doc/cpu_times.md), that comparison could not show what
the step costs.

## Run

The twin deck of the CI run of 4551f9b at tt (extracted TDC, other blocks
schematic), with signoff's start-up file beside it, run four times at once on the
otherwise idle 8-core machine, at 223, 150, 100 and 70 steps a cycle (scratch runs,
/work/runs/steps, judged with the loop bench's own judge() and step_rows()):

| Steps a cycle | CPU | DJ | Duty | Frame errors, trace rows 1 to 9 (ps) | Mean DAC |
|---|---|---|---|---|---|
| 223 | 437 s | 15.34 ps | 50.24 to 51.10 % | -50.43 15.09 14.38 3.77 3.31 2.44 1.69 1.03 0.46 | 27.14 |
| 150 | 315 s | 16.67 ps | 50.24 to 51.16 % | -48.37 16.98 16.15 5.55 5.07 4.17 3.49 2.75 2.25 | 27.14 |
| 100 | 295 s | 19.35 ps | 50.24 to 51.22 % | -45.88 20.05 18.03 7.98 7.34 5.73 5.57 4.73 4.62 | 27.39 |
| 70 | 279 s | 26.53 ps | 50.23 to 51.32 % | -44.06 23.31 21.26 9.12 9.62 4.67 -4.82 -4.75 -7.33 | 27.61 |

The 223-step run reproduced CI's figures (DJ 15.34 ps, DAC 27.14).

## Finding

A coarser step saves CPU, 28 % at 150 steps, but moves every frame error the same
way, by 1.8 to 2.1 ps at 150 steps and by 4 ps at 100: the ring runs slower at a
coarser step, so each frame grows. From 100 steps down the codes change too. The
rows need frame errors within 0.5 ps of the fine step's, so the runs in lock keep
223 steps. What costs less at a coarser step is the simulated time before the
judged frames, and that is two frames of thirteen.
