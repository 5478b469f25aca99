# CPU times

Every simulator of every bench takes a core from one pool of lock files
(benches/cores.py), sized by the Makefile from `nproc`, so signoff's parallel
runs (`-j` the same count) and each bench's own threads never run more
simulators than cores. Requests are served in the order they are made, the loop
bench at tt ahead of the rest. The drawn TDC's configuration runs beside the
main one on one core of the pool that it holds for its whole run, its two faults
included.

The loop bench needs the model's parameters at 625 MHz at its corner. In a
signoff run it reads them from the model bench beside it, which holds a lock
file in its own folder until its fit is written there (benches/model.py,
`shared_fit`), so the model's block runs are made once a corner; run alone, the
loop bench makes them itself, at both rates, and gets the same parameters.

signoff runs the faults of a configuration side by side, each with an equal
share of `-j` (two runs at a time each for three faults at `-j 8`, seen in a
scratch configuration). The TDC's arbiter fault is therefore planted in the
TDC's own configuration, so that the DAC fault's model bench runs its three
corners at once in the main one.

The figures below come from clean-clone runs of `.ci/run` on this 8-core machine
(`env HOME= CI=true bash .ci/run` in a fresh clone with shared/ beside it). CPU is
user plus system time, from the run's own `times` print for the whole run and
from each bench's print for its runs.

## CI

| Figure | Run of 6f3c140 | Run of 89d7331 | Run of d5a1bf1 | Run of b1ea0d9 | Run of 4551f9b |
|---|---|---|---|---|---|
| wall time of `.ci/run` | 29 min 10 s | 33 min 26 s | 34 min 34 s | 32 min 46 s | 37 min 8 s |
| CPU of `.ci/run` and every process it waited for | 188.5 min user, 3.1 min system (191.6 CPU-minutes) | 216.0 min user, 3.2 min system (219.2 CPU-minutes) | 231.2 min user, 3.6 min system (234.7 CPU-minutes) | 218.1 min user, 3.4 min system (221.4 CPU-minutes) | 244.7 min user, 3.8 min system (248.5 CPU-minutes) |
| spec checks of signoff/gemline.toml | 1,344 s of wall time | 1,523 s | 1,669 s | 1,524 s | 1,770 s |
| faults of signoff/gemline.toml (two) | 365 s of wall time | 444 s | 358 s | 399 s | 419 s |
| signoff/vernier_tdc.toml, beside the main run | spec 193 s, faults (two) 192 s | spec 239 s, faults 211 s | faults 292 s | DRC 143 s, spec 217 s, faults 220 s | faults 271 s |
| verdict | SIGNOFF OPEN for gemline, exit 0 (45 of 54 spec items, every failing one listed); SIGNOFF PASS for vernier_tdc | the same | the same | the same | the same |
| pytest | 441 passed | 441 passed | 442 passed | 441 passed | 441 passed |

The five runs gave the same figures of the loop, model, tdc, ring and divsel
benches (4551f9b differs from b1ea0d9 in documents alone); b1ea0d9 changed the RTL (the sequencer's repairs, doc/notes/logic-sequencer-review.md), so its
logic bench ran 18 cases and its flow gave other slack and power (doc/datasheet.md). 89d7331 differs from 6f3c140 in the divsel
bench's scheduling alone (its five runs after the search at once); d5a1bf1 put
the loop benches at every corner and the model benches' fits ahead of the other
benches in the pool, and was reverted after this run. The later two runs missed
both budgets although their work was the same: the same decks cost 14 to 86 %
more CPU there (the twin at tt 327 s in 6f3c140, 357 and 376 s after and 420 s
in 4551f9b; a TDC sample 21.7, 28.7, 29.0 and 40.3 s; the ring at tt, -40 C, 124,
130 and 129 s), and
the ss_hot twin deck of d5a1bf1's run, rerun alone on the idle machine
afterwards, took 302 s against 275 s in 6f3c140's run and 360 s in its own. The
machine's speed moved between the runs, and more so for the core decks that ran
eight at a time at the start than for the ring and divsel runs at the end.
signoff/pending ``ci_time`` keeps the figures.

On 2 cores a run would take about 100 minutes at the CPU of the run of 6f3c140
(192 CPU-minutes over two cores, and the faults' and the tail's waits) and about
130 minutes at that of 4551f9b (249 CPU-minutes), past CI's 120-minute limit;
both are estimates that were not run.

## Benches in the run of 6f3c140

Each bench's own print of its CPU, summed over its runs: the loop bench's every
child process, the model and tdc benches' cpu_s, the others' ngspice or
simulator CPU.

| Bench | Runs | CPU | Notes |
|---|---|---|---|
| loop | tt, ss_hot, ff_cold | 2,147, 1,170 and 1,542 s (81.0 min) | by run below; the model's block runs read from the model bench |
| model | 3 corners | 382, 388 and 516 s (21.4 min) | its planted fault runs it again at every corner, at once |
| tdc | 3 corners x (nominal + 10 samples) | 1,085 s (18.1 min) | sample 1 carries the arbiter cross-check |
| ring | 3 corners x 2 temperatures | 111 to 126 s a run (11.9 min) | |
| divsel | 3 corners | 158, 146 and 222 s (8.8 min) | |
| flow | one | 564 s (9.4 min) | two threads, two cores of the pool |
| logic | reset test and 13 cases | 99 s | |
| model in the DAC fault | 3 corners | 403, 407 and 505 s | 292, 274 and 360 s of wall time, side by side |
| the same benches in the run of 89d7331 | | loop 5,574 s, model 1,514 s, tdc 1,148 s, ring 760 s, divsel 615 s, flow 618 s, logic 101 s | |
| the same benches in the run of b1ea0d9 | | loop 5,791 s, model 1,402 s, tdc 1,134 s, ring 803 s, divsel 554 s, flow 780 s, logic 141 s (18 cases) | model in the DAC fault 423, 444 and 576 s |
| logic in the filter fault | one | 94 s | |

The rest of the 192 CPU-minutes is signoff's own work (netlists, extraction,
DRC, LVS), the faults' copies, the drawn TDC's configuration, the TDC
calibration sessions and the logic's compiles inside the loop bench, and pip and
pytest.

### Loop bench by run (ngspice CPU, s)

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| band sweeps, coarse and fine | 56 + 65 | 41 + 47 | 90 + 77 |
| band's ends at 50 and 223 steps a cycle | 27 + 44 | 20 + 44 | 33 + 49 |
| tied run | 76 | 73 | 79 |
| model bench's block runs at 625 MHz | read from the model bench | read | read |
| stand-in fit and DAC step check | | 19 + 19 | 26 + 28 |
| closure (transistors, 50 steps, to the lock flag) or settling (stand-ins) | 610 | 270 | 358 |
| twin (223 steps, 13 frames) | 327 | 275 | 367 |
| phase step | 316 | 308 | 388 |
| frequency step | 323 | | |
| untrimmed | 260 | | |

### Model bench by run (ngspice CPU, s)

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| coarse and fine bands, one deck a band, at once | 20 + 20 | 17 + 23 | 38 + 19 |
| TDC walk, thresholds and offset bank | 23 | 32 | 28 |
| DAC detail at 625 and 500 MHz | 21 + 21 | 20 + 20 | 23 + 23 |
| finder core run at 625 MHz (50 steps) | 46 | 35 | 90 |
| core runs at 625 (at the injected lock code) and 500 MHz | 104 + 75 | 127 + 69 | 139 + 94 |
| kicks, .noise and control noise | 39 + 6 + 4 | 31 + 6 + 4 | 35 + 18 + 4 |

The cold starts at both rates run at once after the fit, about 35 to 60 s of
wall time each in the cocotb bench.

## While designing

The runs below were made one bench at a time while other benches loaded the
machine, so their CPU is higher than in CI for the same work.

| Bench | Before | After | Runs |
|---|---|---|---|
| loop, tt | 8,045 s in CI at aea75d3 | 3,756 s | loop bench runs tt1 and tt2 (doc/notes/loop-runs-cpu.md) |
| loop, ss_hot | 4,429 s in CI at aea75d3 | 2,386 s | ss1 |
| loop, ff_cold | about 5,000 s in CI at aea75d3 | 3,232 s | ff1 |
| model, one corner | 579, 579 and 1,017 s | 385, 384 and 563 s, 207 s of wall time at ss_hot alone on four cores | doc/notes/model-cpu.md; scratch runs beside the loop bench (doc/notes/model-echo-at-lock.md) |
| tdc, nominal run | 124, 148 and 205 s | 80, 102 and 87 s | doc/notes/tdc-operating-point.md |
| tdc, a mismatch sample | 36 to 63 s, sample 1 87 to 251 s | 33 to 41 s, sample 1 100 to 140 s | as above |
| ring, one run | 334 to 390 s | 110 to 125 s, both temperatures at tt in 94 s of wall time on three cores | doc/notes/ring-cpu-sweep.md; `signoff sim ... ring --corner tt` |
| divsel, one corner | 332 to 517 s | 236 to 327 s | doc/notes/divsel-cpu-runs.md |
| flow | 2,180 s (36 min) | 1,016 s (16.9 min) | doc/notes/flow-route-cpu.md |

A coarser step does not make the transistor loop runs cheaper: the ff_cold twin
deck of the CI run of c1b775c, rerun alone at 100 and 150 steps a cycle, took
about 26 and 33 CPU-s a frame against 23.8 at 223 steps in CI, since
truncation error, not the maximum step, sets most time points (scratch runs,
stopped after 9 and 7 frames).

## Earlier CI runs

| Commit | Wall time | CPU | Note |
|---|---|---|---|
| aea75d3 | 130 min 44 s | 840 CPU-minutes | past CI's limit; 9 to 14 processes on 8 cores for an hour |
| d49b391 | spec checks alone 74 minutes | not recorded | benches timed out under a load average of 13 to 15 |
| 692466f | 45 min 20 s | 245 CPU-minutes | schematic TDC, before the drawn one |
| 61bd37e | 49 min 7 s | 268 CPU-minutes | as above |
| bb35fc6 | 30 min 46 s | 183.1 CPU-minutes | spec 1,247 s, faults (three) 565 s; SIGNOFF FAIL: the loop's lock at ff_cold was not yet listed |
| c1b775c | 32 min 17 s | 191.7 CPU-minutes | spec 1,287 s, faults (three) 607 s, of which the DAC fault's model bench ran its corners two at a time; SIGNOFF OPEN |
