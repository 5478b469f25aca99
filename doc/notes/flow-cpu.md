# Flow CPU time

The first flow run took 49.7 CPU-minutes and 27.8 minutes of wall time with
two threads (user plus system of flow/run.sh, stock repair settings, 40 %
utilisation). The budget was about 10 CPU-minutes. By stage:

| Stage | First run (CPU-s) | Second run (CPU-s) | Third run (CPU-s) |
|---|---|---|---|
| synthesis | 16 | 23 | 26 |
| floorplan | 201 | 11 | 14 |
| placement | 59 | 75 | 94 |
| clock tree and its repair | 288 | 224 | 197 |
| global route | 724 | 713 | 264 |
| detailed route | 1,646 | 1,472 | 1,399 |
| the rest | 26 | 32 | 32 |
| whole flow | 2,959 (49.3 min) | 2,550 (42.5 min) | 2,026 (33.8 min) |

Runs: first, flow/run.sh directly with the first SDC; second, the flow bench
at commit cc99d9b; third, the flow bench through `signoff sim` with the
settings now committed. The logs' own timers are summed here, so the totals
differ slightly from the totals that `time` and the bench printed (49.7, 42.9
and 34.2 minutes).

Most of the repair time went into the TDC code's paths, which can't close
(flow-tdc-code-path.md): 116 s in the floorplan's repair, 126 s after the
tree and 253 to 314 s after global routing, each ending with the same worst
slack. The second run skipped the floorplan's repair and the last gasp, and
the third also skipped the repair after global routing, with the hold margin
raised from 0.1 to 0.15 ns. Hold slack stayed positive at both corners
(0.43 ns slow, 0.11 ns fast, third run).

Detailed routing is now two thirds of the time. Pin access takes 3 to
6 CPU-minutes, and every search-and-repair pass 4 to 5 CPU-minutes, from
about 3,000 violations to none in five passes. In the first run a diode
added after routing cost a second pin access and three more passes
(7 CPU-minutes). At 30 % utilisation and a placement density of 0.5 (second
run) the passes took longer than at 40 % and 0.6, so the third run went
back. The machine was shared with other designers' simulations (a load
average of 8.8 on 8 cores during the second run).

The flow stays at 34 CPU-minutes, over the budget, and we have not found a
setting of the stock flow that cuts detailed routing further without
leaving violations. Once the RTL takes the TDC code differently, the repair
after global routing can come back at little cost.
