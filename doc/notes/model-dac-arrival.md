# DAC arrival through the code register

The logic's band and dac words now reach the DAC and the ring through twelve kit flops
(sky130_fd_sc_hd__dfxtp_1, code_reg in mdll_core), clocked by clk_dac, which div_sel takes
from clk_ref. Until then the frame model took the code's arrival as REF to clk_ref plus 1 ps,
the d_cosim delay of the loop runs, which was the same number in two places and stood for no
circuit. The arrival is now REF to clk_dac plus the flops' clock-to-output, formed in one place
(`dac_arrival()` in model/frames.py) from two figures that the model bench measures at its
corner. A missing or non-positive figure fails the fit.

## How it is measured

- REF to clk_dac comes from each rate's core run, over its first two injected frames, beside
  REF to clk_ref.
- The clock-to-output comes from a short run of the whole core (arrival): the register starts
  at band 32 and DAC 21, the pins flip to the complement at one REF edge, and every flop's
  output is timed from the next clk_dac edge. The word's figure is the mean of the six dac bits,
  three rising and three falling.
- The flops' slave latch is bistable at the operating point, so every run that includes
  mdll_core sets it with .ic to the word that the run starts with (register_ic in
  benches/model.py). Without it the latch may sit at mid-supply until the first clk_dac edge,
  which comes 5.5 to 10 ns in, after the core runs' free frames have begun.

At tt the arrival run gave 204.5 ps at a 5 ps step and 206.8 ps at 20 ps, for 128 and 104 s of
CPU in a scratch run, so the bench keeps 20 ps.

## Figures

Model bench runs of commit aa9e81e on the netlists of 51f23ff (extracted TDC, the other blocks
schematic), 625 MHz core run:

| Corner | REF to clk_ref (ns) | clk_ref to clk_dac (ns) | clock-to-output (ps) | arrival (ns) | into the frame (ns) |
|---|---|---|---|---|---|
| tt | 4.944 | 2.376 | 218 | 7.537 | 6.48 |
| ss_hot | 6.980 | 3.079 | 312 | 10.371 | 8.95 |
| ff_cold | 3.600 | 1.917 | 159 | 5.676 | 4.85 |

The code arrives 2.1 to 3.4 ns later than before. Its share of the first frame at 625 MHz fell
from 0.49 to 0.30 at tt, and is 0.11 at ss_hot and 0.45 at ff_cold. The bandwidths rose by 0.09
to 0.44 MHz against the runs of f13161d (doc/model.md).

## What the model leaves out

`Params.share()` gives a new code's first frame its settled part and every later frame the whole
change. With the later arrival, the part still unsettled at the end of the first frame is 0.10
at tt, 0.38 at ss_hot and 0.03 at ff_cold (625 MHz; `unsettled()`, printed by the bench). At
ss_hot, with a settling time of 3.95 ns, that moves about 11 % of the code's effect from the
second frame into the third, where the model puts none. The plant, the linear loop and the noise
model need a third tap for it. Until then the model's bandwidth at ss_hot leans slightly high.

## Loop runs

The loop runs keep d_cosim's 1 ps for the logic's outputs, which now times only trim, ofs,
inj_en and cal_tie, and reach the DAC through the transistor flops. The settling run's stand-in
divider gives clk_dac at the core run's clk_ref to clk_dac after its clk_ref. The stand-in ring's
fit ran its three DAC codes as alters in one session, and with the register in place all three
read DAC 0: the stand-in divider's digital nodes kept their state from one run to the next, so
no clk_dac edge came to load the new code. Each code now has a deck of its own with the register
started at that code. The DAC step checks load the new code with one REF edge and time the step
where the register's changed outputs cross mid-supply.

The whole loop at tt (loop bench of commit aa9e81e run alone, so with its own model fit, folder
build/sim/loop, extracted TDC and the other blocks schematic) closed from DAC 28 and held lock
at code 27, the model's injected lock code, with DJ 9.89 ps, duty 50.21 to 50.67 %, 3.131 mW and
a step error of 7.0 % (frequency step; 2.9 % for the phase step), against 7.8 ps, 50.24 to
50.8 %, 2.988 mW and 7.2 % in the clean-clone CI run of 3c809d1. The twelve flops add about 290
MOSFETs, and the runs' ngspice CPU did not rise beyond the machine's own spread:

| Run | fc916c3 (s) | with the register (s) |
|---|---|---|
| closure | 828 | 755 |
| twin | 426 | 413 |
| phase step | 437 | 414 |
| frequency step | 436 | 441 |
| untrimmed | 461 | 424 |

At ss_hot (loop bench of commit dc22f0b run alone, folder build/sim/loop_ss) the settling run
with the stand-in ring and divider locked at code 25, and the transistor runs started in lock gave
DJ 22.06 ps, duty 49.35 to 50.17 %, 2.758 mW and a phase step error of 8.3 %, against 20.88 ps,
49.34 to 51.44 % (worst of the corners), 2.988 mW (tt) and 18.5 % in the CI run of 3c809d1. The
settling run took 353 s of ngspice CPU (349 s in fc916c3), the twin 363 s (429 s), the phase step
357 s (435 s), and the stand-in fit and DAC checks 94 s (44 s), now that the stand-in ring's three
codes run as three decks.
