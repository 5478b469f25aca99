# CPU times

The times below come from the first of two clean-clone runs of `.ci/run` on this 8-core
machine (`env HOME= CI=true bash .ci/run` in a fresh clone with shared/ beside
it, 2026-12-21), unless a line names another run. signoff runs up to eight
bench runs at once and the loop bench runs three ngspice processes of its own,
so every run shared the machine and its CPU time is higher than on an idle
core.

## CI

| Figure | First run | Second run | Third run |
|---|---|---|---|
| wall time of `.ci/run` | 35 min 7 s | 35 min 26 s | 30 min 40 s |
| user CPU of `.ci/run` | 10,613 s (177 min) | 9,744 s (162 min) | 8,799 s (147 min) |
| verdict | SIGNOFF OPEN, exit 0 | SIGNOFF OPEN, exit 0 | SIGNOFF OPEN, exit 0 |

The second and third runs were fresh clones of later commits that changed
documents, one progress line of the loop bench and, for the third, where the
benches take the standard-cell path from. Their bench figures equal the first
run's. The spread of wall and CPU time comes from the load of the machine.

The wall time is within the 45 minutes that we aim at for now, but not yet
reliably within 30 minutes. The CPU total is at or over the 150 CPU-minutes that keep a 2-core
machine inside CI's limit of 120 minutes: at 147 to 177 CPU-minutes a 2-core
machine would need 75 to 90 minutes for the benches alone (an estimate, not run). The
tdc bench is the largest part after the loop.

signoff starts the runs in the order of the locked rows, so the six ring runs
and the thirty TDC mismatch samples start before the loop bench. In this run
the loop bench at tt started 10.5 minutes after the sign-off began and took
24 minutes of wall time, which sets CI's wall time.

## Benches

| Bench | Runs | Wall time of each run in CI | CPU |
|---|---|---|---|
| ring | 3 corners x 2 temperatures, eight transients a run, each stepping 16 bands at one DAC end, plus supply, DAC-settling and mux-skew runs | 7.1 to 7.9 min | 649 to 961 s for both temperatures of one corner in `signoff sim ... ring` runs while designing (user CPU of the command) |
| tdc | 3 corners x (nominal run + 10 samples) | 35 to 368 s | 3,270 s in all as printed by the bench (`cpu_s`): 228 to 244 s for a nominal run, 259 to 345 s for sample 1 (cross-check and bank walks), 35 to 61 s for the other samples |
| divsel | 3 corners | 4.1 to 4.8 min | 301 to 376 s a corner in `signoff sim ... divsel` runs while designing |
| loop, tt | band choice, TDC trim and thresholds, tied skew, then three runs in parallel | 24 min | ngspice CPU as printed by the bench: closure run 2,292 s, trimmed run 645 s, untrimmed run 1,301 s |
| loop, ss_hot and ff_cold | band choice only | 4 and 6.5 min | |
| logic | Icarus reset test | under 1 s | |

## Loop bench

The closure run is 62 reference frames (794 ns) at 50 steps a ring cycle (32 ps
maximum step). It enters by preset, takes a 30 ps REF step at frame 14, counts
32 good frames in the logic's lock detector and is judged over its last 10
frames. The trimmed and untrimmed runs are 24 frames each at 223 steps a cycle
(7.17 ps), started at the free-running lock code, and give the jitter and duty
figures over their last 10 frames. Before the runs, the band choice takes about
4.5 min of wall time and the tied-skew run about 3 min.

We compared step sizes on the untrimmed run while designing, with the blocks of
that hour (scratch runs at tt, schematic, 18 frames from the same preset):

| Steps a ring cycle | ngspice CPU | DJ | injected cycle | duty |
|---|---|---|---|---|
| 223 (7.17 ps) | not recorded alone | 27.70 ps | -31.08 ps | 50.18 to 50.87 % |
| 64 (25 ps) | 384 s (1.67 s a simulated ns) | 28.56 ps | -28.89 ps | 50.18 to 50.79 % |

The two runs moved the DAC differently (lock code 35 against 34), so their
edges are not those of one loop state, and DJ differed by 0.9 ps. That is why
the jitter and duty figures come from runs at 7.17 ps, and the coarse step
serves only the closure run, whose lock decision has a window of about +-20 ps.
The closure run also prints its own DJ (22.2 ps in the CI run) for comparison
with the trimmed run's 19.4 ps.

The first whole loop on the repaired blocks ran 58 frames at 7.17 ps: 2,572 s of
ngspice CPU for that run alone (working-tree run at tt while other benches
shared the machine), which is why the closure run now takes the coarse step.
