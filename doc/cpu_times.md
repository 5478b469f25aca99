# CPU times

The times below come from clean-clone runs of `.ci/run` on this 8-core machine
(`env HOME= CI=true bash .ci/run` in a fresh clone with shared/ beside it). signoff
runs up to eight bench runs at once, and the loop and model benches run several
ngspice processes of their own, so every run shared the machine and its CPU time
is higher than on an idle core.

## CI

| Figure | Run of commit 61bd37e | Run of commit 692466f |
|---|---|---|
| wall time of `.ci/run` | 49 min 7 s | 45 min 20 s |
| user CPU of `.ci/run` | 16,094 s (268 min) | 14,698 s (245 min) |
| spec checks (all benches) | 2,049 s of wall time | 1,968 s of wall time |
| faults (three planted faults) | 859 s of wall time | 716 s of wall time |
| verdict | SIGNOFF FAIL: one stale pending row (dj_untrimmed, a printed row), every other failing item pending; faults 3 of 3 caught | SIGNOFF OPEN, exit 0; 283 pytest cases passed; faults 3 of 3 caught |

The run of 692466f started ten minutes before the run of 61bd37e ended, so the
two shared the machine for that time. Their bench figures are equal, and the
only change between them is the pending row.

CI misses both of its aims. It takes 45 to 49 minutes of wall time against 30,
and 245 to 268 CPU-minutes against the 150 that would keep a 2-core machine
inside CI's 120-minute limit; a 2-core machine would need about 125 to 135
minutes for the benches alone (an estimate from the CPU total, not run). The loop bench is about
half of the CPU, the ring bench and the planted faults' reruns most of the rest.
The earlier runs of this file's history (before the model, the logic bench, the
corner runs and the faults) took 31 to 35 minutes and 147 to 177 CPU-minutes.

## Runs since the TDC was drawn

signoff starts a configuration's runs in the order of the rows that name their
benches, the locked limits' rows first (a four-bench test configuration run with
`-j 1` here), and a bench's mismatch samples before its corners. The ring and
tdc rows come first in the locked limits, so the loop bench, the longest, waits
for the ring's six runs and the tdc bench's 33. The order of the [[bench]]
entries does not change that.

The loop bench at each corner, run on the working tree with the drawn TDC of
commit 5f95f46, the retimed clk_rt and the look-ahead filter, three corners at
once beside the other designers' runs (load average 10 to 12):

| Corner | Wall time | User CPU of `signoff sim` |
|---|---|---|
| tt | 51 min 32 s | 6,208 s |
| ss_hot | 43 min 39 s | 3,249 s |
| ff_cold | 56 min 0 s | 4,654 s |

The same bench at tt alone, with the first drawn TDC (commit edbdf1a) and a load
average of 6 to 10, took 33 min 21 s and 5,093 s. Its closure run took 1,417 s of
ngspice CPU against 803 s in the CI run of 692466f. A 30 ns piece of the closure
run, run twice side by side on the schematic and the extracted TDC, took 80 and
75 s, so the extraction accounts for little of it. The rest came with the
machine's load, whose mechanism we did not measure.

The flow bench (logic flow) took 42.6 CPU-minutes and 23.7 minutes of wall time
with two threads, two thirds of it in detailed routing (doc/notes/flow-cpu.md).
signoff/vernier_tdc.toml, which runs the tdc bench again on the drawn TDC with
its samples, took 1,688 CPU-s and 15 min 12 s on two cores.

The clean-clone CI run of commit d49b391 ran every bench under a load average of
13 to 15 (signoff/gemline.toml with `-j 8` beside signoff/vernier_tdc.toml with
`-j 2`, and the benches' own parallel ngspice runs and the flow's two threads).
Its runs took two to three times their unloaded wall time, and three of them
passed their time-outs: the logic bench (5 minutes, 2 of its 13 cases done), the
tdc bench's nominal run at ff_cold (10 minutes), and the loop bench at tt had
finished only its finder run 33 minutes into its 60. The loop bench started 12.7
minutes into the spec checks, behind the ring and tdc runs. Its spec checks took 4,455 s and ended with those runs' rows in error; the loop
at tt finished in 57.7 minutes and the flow bench was stopped at 40. The time-outs were
raised afterwards (logic and tdc 30 minutes, model and flow 60, loop 90); no CI
run has been made with them.

## Benches

Wall times are those of each run in the run of 61bd37e (from the run folder's
files). CPU is the bench's own print where it has one (ngspice CPU of its runs,
or the simulators' CPU for the logic bench).

| Bench | Runs | Wall time of each run | CPU |
|---|---|---|---|
| ring | 3 corners x 2 temperatures | 6.0 to 6.5 min | not printed; 842 to 942 s of user CPU for both temperatures of one corner in `signoff sim` runs while designing |
| tdc | 3 corners x (nominal + 10 samples) | 112 to 141 s nominal, 66 to 113 s for sample 1, 21 to 46 s for the others | 1,291 s for all 33 runs |
| divsel | 3 corners | 4.4 to 4.7 min | 376 to 448 s a corner in `signoff sim` runs while designing |
| model | 3 corners | 6.8 to 9.1 min | 412, 383 and 656 s (tt, ss_hot, ff_cold), the logic's two cold starts included |
| loop, tt | band choice, TDC trim, tied run, finder run, then closure, trimmed, untrimmed, phase-step and frequency-step runs | 27 min | ngspice: tie 74, finder 342, closure 969, trimmed 617, untrimmed 580, phase step 200, frequency step 246 s |
| loop, ss_hot | the same preparation, then the behavioural settling run, trimmed and phase-step runs | 20 min | ngspice: tie 73, stand-in fit 25, finder 266, settling 479, trimmed 548, phase step 223 s |
| loop, ff_cold | as ss_hot | 25 min | ngspice: tie 117, stand-in fit 45, finder 418, settling 497, trimmed 570, phase step 339 s |
| logic | reset test and 13 cocotb cases | 2.8 min | 110 s of simulator CPU |
| faults | model bench at three corners (dac_unit_wide), tdc nominal runs at three corners (tdc_arbiter_swap), logic bench (filter_sign) | 14 min for all three | not printed |

The loop bench's trimmed and untrimmed runs take a 7.17 ps step from time zero,
because ngspice keeps one maximum step for a whole run
(doc/notes/loop-step-change.md); they are the largest single runs after the
closure run. The corner pair costs 30 to 40 CPU-minutes a corner against the
plan's 5 to 8.

## Loop bench

At every corner a finder run (20 frames at 32 steps a ring cycle, Ki 8/16) first
finds the lock code under injection, and the other transistor runs start there.
At tt the closure run enters by preset from the free-running lock code plus two
(56 frames at 32 steps a cycle), counts 32 good frames in the logic's lock
detector and is judged over its last 10 frames. The trimmed and untrimmed runs
are 20 frames each at 223 steps a cycle (7.17 ps) and give the jitter and duty
figures. The phase-step run (16 frames, REF 30 ps late from frame 9) and, at tt,
the frequency-step run (20 frames, REF period 41.7 ps longer from frame 9) are
compared with the frame model. At ss_hot and ff_cold the behavioural settling
run replaces the closure run. The runs go three at a time.

We compared step sizes on the untrimmed run of an earlier version of the blocks
(scratch runs at tt, schematic, 18 frames from the same preset):

| Steps a ring cycle | ngspice CPU | DJ | injected cycle | duty |
|---|---|---|---|---|
| 223 (7.17 ps) | not recorded alone | 27.70 ps | -31.08 ps | 50.18 to 50.87 % |
| 64 (25 ps) | 384 s (1.67 s a simulated ns) | 28.56 ps | -28.89 ps | 50.18 to 50.79 % |

The two runs moved the DAC differently (lock code 35 against 34), so their
edges are not those of one loop state, and DJ differed by 0.9 ps. That is why
the jitter and duty figures come from runs at 7.17 ps, and the coarse step
serves only the closure run, whose lock decision has a window of about +-20 ps.
That earlier closure run printed its own DJ (22.2 ps in an earlier CI run) for
comparison with that run's trimmed 19.4 ps.

The first whole loop on the repaired blocks ran 58 frames at 7.17 ps: 2,572 s of
ngspice CPU for that run alone (working-tree run at tt while other benches
shared the machine), which is why the closure run now takes the coarse step.
