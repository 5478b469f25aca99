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

| Commit | Wall time of `.ci/run` | CPU of `.ci/run` and every process it waited for | Spec checks of gemline | Its two faults | signoff/vernier_tdc.toml beside it |
|---|---|---|---|---|---|
| 6f3c140 | 29 min 10 s | 191.6 CPU-minutes (188.5 user, 3.1 system) | 1,344 s | 365 s | spec 193 s, faults 192 s |
| 89d7331 | 33 min 26 s | 219.2 (216.0, 3.2) | 1,523 s | 444 s | spec 239 s, faults 211 s |
| d5a1bf1 | 34 min 34 s | 234.7 (231.2, 3.6) | 1,669 s | 358 s | faults 292 s |
| b1ea0d9 | 32 min 46 s | 221.4 (218.1, 3.4) | 1,524 s | 399 s | DRC 143 s, spec 217 s, faults 220 s |
| 4551f9b | 37 min 8 s | 248.5 (244.7, 3.8) | 1,770 s | 419 s | faults 271 s |
| fc916c3 | 34 min 49 s | 234.1 (230.5, 3.6) | 1,596 s | 450 s | DRC 166 s, spec 247 s, faults 247 s |
| 5180588 | 41 min 12 s | 278.2 (274.0, 4.2) | 1,882 s | 533 s | DRC 18 s, spec 274 s, faults 300 s |
| 3c809d1 | 32 min 38 s | 218.1 (214.4, 3.7) | 1,469 s | 436 s | DRC 14 s, spec 288 s, faults 268 s |
| 71a1abe | 33 min 46 s | 220.1 (216.2, 3.9) | 1,481 s | 438 s | faults 222 s; documents only after 3c809d1 |
| 67b31f5 | 25 min 33 s | 175 | not recorded | not recorded | one helper for the model bench's CPU sum after 71a1abe; gemline 45 of 54 spec items, faults 2 of 2 |
| 30ace9f | 33 min 16 s | 212.7 (209.3, 3.4) | 1,472 s | 460 s | capture register, DAC word's flops on clk_dac, chip's trim choice; SIGNOFF FAIL, dj and duty_low at ss_hot not yet listed (signoff/pending) |
| 0e91f38 | 38 min 59 s | 257.1 (253.4, 3.7) | 1,829 s | 445 s | the same work as 30ace9f with dj and duty_low listed; SIGNOFF OPEN for gemline, SIGNOFF PASS for vernier_tdc, exit 0 |
| 04cb6f0 | 32 min 28 s | 209.4 (206.3, 3.1) | 1,460 s (47 of 58 items passed) | 431 s | the plant's eighth-cycle STOP edge and the step calibration's core run at tt; SIGNOFF FAIL for gemline on both faults (the DAC fault's model bench stopped on the last frame of that run, and filter_sign's row fails without the fault), SIGNOFF PASS for vernier_tdc |
| 44d36bb | 82 min 24 s | 555.9 (550.2, 5.7) | 3,657 s (47 of 58 items passed) | 1,156 s | Ki 3/16, the model's bandwidth at the chip's trims and its ring-alone DAC step; every transistor deck cost about twice its earlier CPU (the tt twin 852 CPU-s against 335 in the run of 30ace9f, the same 13 frames), and the cold starts, which end in cal_fail, ran 531,583 frames each; SIGNOFF OPEN for gemline (filter_sign fault listed), SIGNOFF PASS for vernier_tdc |
| a589d2e | 89 min 10 s | 604.7 (598.7, 6.0) | 4,055 s (52 of 61 items passed) | 1,174 s | div_sel's REF window for the step calibration, its core run at every corner; the tt twin 868 CPU-s and the closure 1,793 CPU-s, as slow as in the run of 44d36bb; no bench timed out; SIGNOFF OPEN for gemline (faults 2 of 2), SIGNOFF PASS for vernier_tdc, exit 0 |

Every run ended SIGNOFF OPEN for gemline with exit 0 (45 of 54 spec items, every failing one
listed in signoff/pending) and SIGNOFF PASS for vernier_tdc; pytest passed (441, 441, 442,
441, 441, 438, 438 and 439 tests). The run of 67b31f5 is known only by its wall time, its CPU and its
verdicts, SIGNOFF OPEN for gemline and SIGNOFF PASS for vernier_tdc; its bench logs were not kept
here, so its floor by bench is not recorded. It met both budgets, on the same work as 71a1abe.

The first five runs gave the same figures of the loop, model, tdc, ring and divsel
benches (4551f9b differs from b1ea0d9 in documents alone); b1ea0d9 changed the RTL (the
sequencer's repairs, doc/notes/logic-sequencer-review.md), so its logic bench ran 18 cases
and its flow gave other slack and power (doc/datasheet.md). 89d7331 differs from 6f3c140 in
the divsel bench's scheduling alone (its five runs after the search at once); d5a1bf1 put
the loop benches at every corner and the model benches' fits ahead of the other benches in
the pool, and was reverted after this run. The later runs missed both budgets although their
work was the same: the same decks cost 14 to 86 % more CPU there (the twin at tt 327 s in
6f3c140, 357 and 376 s after and 420 s in 4551f9b; a TDC sample 21.7, 28.7, 29.0 and 40.3 s;
the ring at tt, -40 C, 124, 130 and 129 s), and the ss_hot twin deck of d5a1bf1's run, rerun
alone on the idle machine afterwards, took 302 s against 275 s in 6f3c140's run and 360 s in
its own. The machine's speed moved between the runs.

fc916c3 takes the loop bench's band, ring points, lock code, tied skew and REF path from the
model bench's fit instead of its own band sweeps, band ends and tied run
(doc/notes/loop-prep-from-model.md): the loop bench cost 5,500 CPU-s against 6,368 s in
4551f9b, and the model benches' fits came 6.8 to 9.0 minutes into the spec checks against
10.6 to 12.4. The machine ran slow through it: the tt twin took 426 s, and the same deck
rerun alone that morning 437 s (doc/notes/loop-time-step.md).

5180588 differs from fc916c3 in the model bench alone: its cold starts run beside its noise
runs, and its cpu_s now counts the whole bench, cold starts included. It gave the same figures
at every corner, and every bench cost more: the loop 6,455 CPU-s against 5,500 (the tt twin 493
s against 426, and 327 s in the run of 6f3c140), the model 2,292 against 1,624 with about 230 s
of cold starts now counted, the tdc 1,678 against 1,263, the flow 1,032 against 894. The two
runs were made one after the other on the same otherwise idle machine, with no steal time in
/proc/stat, so the same work cost 19 % more CPU within the hour. 3c809d1 adds only the flow
bench's count of max slew, capacitance and fanout violators (doc/notes/flow-route-violations.md)
and gave the same figures again, at 218.1 CPU-minutes with the tt twin at 377 s: loop 4,754,
model 1,932 (cold starts included), model in the DAC fault 1,906, tdc 1,213, flow 978, ring 748,
divsel 533 and logic 178 CPU-s. signoff/pending ``ci_time`` and ``ci_cpu`` keep the figures.

On 2 cores a run takes at least its CPU over two cores: about 96 minutes at the CPU of the
run of 6f3c140, 109 minutes at that of 3c809d1, 117 minutes at that of fc916c3, 124 minutes at
that of 4551f9b and 139 at that of 5180588, plus the waits of the faults and of the last benches; these are estimates that
were not run, and only the first lies clearly inside CI's 120-minute limit.

### Benches in the run of a589d2e

| Bench | CPU | Runs |
|---|---|---|
| loop | 12,771 s (212.9 min) | tt 5,391 (closure 1,793, twin 868), ss_hot 3,341, ff_cold 4,039 |
| model | 5,496 s (91.6 min) | 1,658, 1,499 and 2,340 (tt, ss_hot, ff_cold), the cold starts and the step calibration's core run (159 to 223 s) included |
| tdc | 716 s nominal | 223, 263 and 230 s, the samples not summed here |
| divsel | 2,769 s (46.2 min) | 832, 804 and 1,133 s, the step calibration's run included |

### Benches in the run of 44d36bb

| Bench | CPU | Runs |
|---|---|---|
| loop | 12,099 s (201.7 min) | tt 5,101: closure 1,665, twin 852, phase step 904, frequency step 854, untrimmed 826; ss_hot 3,092: settling 1,005, twin 896, phase step 874; ff_cold 3,906: settling 1,384, twin 1,068, phase step 1,004 |
| model | 4,775 s (79.6 min) | 1,558, 1,314 and 1,903 (tt, ss_hot, ff_cold), the cold starts in cal_fail included; the ring-alone DAC step runs 55 to 71 s a corner |
| tdc | 691 s nominal | 237, 233 and 222 s (tt, ss_hot, ff_cold), the samples not summed here |

### Benches in the run of 04cb6f0

| Bench | CPU | Runs |
|---|---|---|
| loop | 4,982 s (83.0 min) | tt 2,288, ss_hot 1,191, ff_cold 1,503 |
| model | 1,750 s (29.2 min) | 573, 468 and 709 (tt, ss_hot, ff_cold), the step calibration's core run at tt and the cold starts included |
| tdc | 1,011 s (16.8 min) | nominal runs and ten samples a corner |
| flow | 12.6 min | 8.4 minutes of wall time |
| ring | 704 s (11.7 min) | 114 to 119 s a run |
| divsel | 622 s (10.4 min) | 185, 187 and 250 s |
| logic | 121 s | reset test and 19 cases |

### Benches in the run of 30ace9f

The code register's twelve kit flops (288 MOSFETs) are in every loop deck, and their cost does not
show beyond the machine's own swing: the tt twin took 335 CPU-s against 426 in the run of fc916c3.

| Bench | CPU | Runs |
|---|---|---|
| loop | 5,046 s (84.1 min) | tt 2,134: closure 748, twin 335, phase step 338, frequency step 318, untrimmed 343; ss_hot 1,264: settling 391, twin 358, phase step 360, stand-in fit and DAC checks 91; ff_cold 1,648: settling 514, twin 458, phase step 482, stand-in fit and DAC checks 143 |
| model | 1,780 s (29.7 min) | 755, 507 and 518 (tt, ss_hot, ff_cold), the arrival run of the code register included |
| tdc | 1,061 s (17.7 min) | nominal runs with the clock-to-q frames, ten samples a corner |
| flow | 13.5 min | two threads, 8.1 minutes of wall time |
| ring | 754 s (12.6 min) | 114 to 143 s a run |
| divsel | 621 s (10.4 min) | 187, 178 and 256 s (tt, ss_hot, ff_cold) |
| logic | 167 s | reset test and 19 cases |

### Floor by bench, run of fc916c3

Each bench's own print of its CPU, summed over its runs (CPU-s):

| Bench | CPU | Runs |
|---|---|---|
| loop | 5,500 (91.7 min) | tt 2,648: closure 828, twin 426, phase step 437, frequency step 436, untrimmed 461, TDC calibration and the logic's compiles 59; ss_hot 1,328: settling 349, twin 429, phase step 435, stand-in fit and DAC checks 44, TDC calibration and compiles 70; ff_cold 1,524: settling 457, twin 485, phase step 457, stand-in fit and DAC checks 68, TDC calibration and compiles 58 |
| model | 1,624 (27.1 min) | 482, 466 and 676 (tt, ss_hot, ff_cold), the cold starts not counted (about 38 s a rate) |
| model in the DAC fault | 1,719 (28.7 min) | 520, 503 and 696 |
| tdc | 1,263 (21.0 min) | nominal 65 to 75 s, sample 1 75 to 91 s, the other samples 24 to 35 s |
| flow | 894 (14.9 min) | two threads |
| ring | 836 (13.9 min) | 122 to 156 s a run |
| divsel | 712 (11.9 min) | 198, 206 and 308 s |
| logic | 152 (2.5 min) | reset test and 18 cases |

That is 211.7 CPU-minutes of benches in signoff/gemline.toml and its DAC fault; the other 22.4 of
the 234.1 are the drawn TDC's configuration (DRC, extraction, LVS, its tdc bench at three
corners and its two faults), the model benches' cold starts (about 76 CPU-s a corner, six
times), the filter fault's logic bench, signoff's netlists and extraction, and pip and
pytest. Every run above is one that a row, a fault or the specification's loop plan needs;
the loop bench's time step was measured at four settings side by side and cannot be coarser
(doc/notes/loop-time-step.md).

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
