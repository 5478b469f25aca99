# One maximum step a run

We wanted the loop runs to take a 50 ps maximum step up to their judged frames and 7 to 8 ps
inside them. ngspice 45 keeps one maximum step through a transient, so this could not be done in
one run. We tried three ways on a small RC deck (scratch runs, no kit devices):

- `stop when time > 5n`, then `option maxstep=5p` and `resume`: the run went on at its first
  50 ps maximum step, 103 points over the second 5 ns as over the first. The option is ignored.
- `tran 1p 10n 5n 5p`, with the fine maximum step and a start time: ngspice took 4,018 iterations,
  the same as from time zero, because the start time only drops the points before it from the
  output.
- A PWL source with corners every 7 ps in the window would force a time point at each corner,
  but ngspice cuts the step after every breakpoint to a tenth of the spacing and drops to first
  order there, so we did not build it.

The runs that give DJ, duty and power therefore take the fine step from time zero and are kept
short instead: they start at the free-running lock code and settle over eight trace rows before
their ten judged frames. The closure, phase step, frequency step and behavioural settling runs
take 32 steps a ring cycle (50 ps) throughout. Their figures are the lock decision, the TDC counts
and the frame errors that the model is compared with, never DJ or duty.
