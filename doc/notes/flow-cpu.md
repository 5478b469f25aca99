# Flow CPU time

The first flow run took 49.7 CPU-minutes and 27.8 minutes of wall time with
two threads (user plus system of flow/run.sh, stock repair settings, 40 %
utilisation). The budget was about 10 CPU-minutes. By stage:

| Stage | First | Second | Third | Fourth | Fifth |
|---|---|---|---|---|---|
| synthesis | 16 | 23 | 26 | 26 | 29 |
| floorplan | 201 | 11 | 14 | 14 | 13 |
| placement | 59 | 75 | 94 | 79 | 79 |
| clock tree and its repair | 288 | 224 | 197 | 549 | 44 |
| global route | 724 | 713 | 264 | 268 | 357 |
| detailed route | 1,646 | 1,472 | 1,399 | 1,197 | 1,970 |
| the rest | 26 | 32 | 32 | 30 | 36 |
| whole flow | 2,959 | 2,550 | 2,026 | 2,161 | 2,526 |

All figures are CPU-s. Runs: first, flow/run.sh directly with the first
SDC; second, the flow bench at commit cc99d9b; third, the flow bench through
`signoff sim` at commit 974acb8; fourth, flow/run.sh into a scratch folder
with met1's global-route adjustment raised to 0.5; fifth, the flow bench
through `signoff sim signoff/gemline.toml` at commit aefe3ff, on the
look-ahead filter of commit 47c8e0c. The logs' own timers are summed here, so the totals
differ slightly from the totals that `time` and the bench printed (49.7, 42.9
and 34.2 minutes).

Most of the repair time went into the TDC code's paths, which can't close
(flow-tdc-code-path.md): 116 s in the floorplan's repair, 126 s after the
tree and 253 to 314 s after global routing, each ending with the same worst
slack. The second run skipped the floorplan's repair and the last gasp, and
the third also skipped the repair after global routing, with the hold margin
raised from 0.1 to 0.15 ns. Hold slack stayed positive at both corners
(0.43 ns slow, 0.11 ns fast, third run).

Detailed routing is now two thirds of the time or more. Pin access takes 3
to 6 CPU-minutes, and every search-and-repair pass 4 to 5 CPU-minutes, from
about 3,000 violations to none in five passes, most of them met1 shorts. In
the first run a diode added after routing cost a second pin access and three
more passes (7 CPU-minutes). At 30 % utilisation and a placement density of
0.5 (second run) the passes took longer than at 40 % and 0.6, so the third
run went back. Raising met1's adjustment to 0.5 (fourth run) cut the first
pass's violations from 3,116 to 2,463 and the passes from 19.0 to
15.6 CPU-minutes, so it is committed. The repair after the tree took from 44
to 549 CPU-s for the same settings, depending on how many of the TDC code's
endpoints it started with (66 to 149).

The machine was shared with other simulations, at a load average
of 8.5 to 10 on 8 cores during these runs, and the fifth run's routing took
longer than the fourth's for the same settings. With these settings the flow
stayed at 34 to 43 CPU-minutes and 20 to 24 minutes of wall time. Cell padding,
a fifth of met1 in global routing and the jemalloc allocator later halved it
(flow-route-cpu.md).
