# Phase-domain model

The model describes the loop one reference frame at a time. Injection resets the ring's phase at
every eighth rising edge, so the TDC reads the error of one whole frame and the ring carries no
phase from one frame into the next. The only integrator in the loop is the filter's accumulator.
The model is fitted at each corner to transistor runs of the blocks (the TDC extracted, the
other blocks schematic), and its jitter
figures are estimates from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient.

The package has three parts:

- model/frames.py holds the parameters of one corner and rate, the plant that a bench steps once
  a frame, and the integral filter in closed loop. The logic's cocotb bench and the loop bench's
  comparison are built on it.
- model/loop.py is the same loop linearised, for the closed-loop bandwidth.
- model/noise.py runs the noise sources through the linearised loop and integrates the output's
  time error.

benches/model.py measures the blocks at a corner, fits the parameters and prints the model's
figures. Its `measure(env, folder, noise=False, rates=(625, 500))` does the measuring and fitting
for other scripts, from block and core runs alone, and its docstring lists what each field holds.

## Frame-level model

The plant's TDC input is d = t_stop - t_start at the TDC's pins. With injection on it is

    d = 8 T - T_ref + inj_offset

where T is the ring's mean period over the frame. The logic's band and dac words are registered
at the DAC in twelve kit flops (code_reg), clocked by clk_dac, which div_sel takes from clk_ref
about 2 ns later. A new DAC code therefore reaches dac6's inputs at

    dac_delay_s = (REF to clk_dac) + (the flops' clock-to-output)

however early the logic drives it, and `dac_arrival()` in model/frames.py is the one place that
forms it. Both parts are measured at the corner by the model bench and never assumed: REF to
clk_dac in each rate's core run, over its first two injected frames, and the clock-to-output in
its own arrival run, as the mean of the six dac bits rising and falling. A missing or
non-positive part fails the fit. The loop bench takes dac_delay_s from the same fit, and its loop
runs have the flops as transistors, so the model and the transistor loop share one arrival. The
code then settles through the mirrors, and a new code carries only a share a of its effect into
its first frame and all of it from the next frame on. What is still unsettled at the end of the
first frame (`unsettled()`, printed by the bench) is not carried into the second.
With injection off, div_sel passes the first ring edge after
its REF window opens, so the reading walks by 8 T - T_ref a frame, modulo T, within
(free_stop_s, free_stop_s + T]. The code-density calibration relies on the TDC's range lying
inside that window, which the divsel rows stepcal_open and stepcal_close hold at every corner.
With cal_tie high, d is the tied skew. Each threshold follows its cell's trim code and
the offset code, and the TDC saturates at +-4.

The injected edge also echoes the previous frame. An injected frame reads

    d[n] = 8 T[n] - (T_ref + r[n]) + inj_offset - kappa (d[n-1] - d_lock[n-1])
    d_lock[n] = 8 T_settled(band[n], dac[n]) - T_ref + inj_offset

where r[n] is the REF period's departure from nominal in frame n and d_lock is the frame error
that the frame would have in steady state at its own codes with the nominal REF period. The
echo therefore acts on REF phase and frequency steps and on the part of a new code that has not
settled in its first frame, and a frame at steady codes and REF has none. The first injected
frame after free or tied frames carries no echo. A positive kappa means that the injected edge
overshoots a REF step: at ss_hot a 30 ps step read -29.3, +7.45 and -2.03 ps in the loop bench,
about 0.25.

| Parameter | Meaning | Measured by |
|---|---|---|
| band_points | ring frequency at DAC 32 of the measured bands, interpolated geometrically between them | ring alone, scaled to the core's free-running ring |
| dac_gain, dac_curve | relative frequency change a code, and its curvature | ring alone at codes 0, 16, 32, 48 and 63 of the chosen band |
| dac_tau_s | delay plus time constant of the period after a DAC step (doc/notes/model-dac-settling.md) | ring alone, step from 32 to 40 at this corner and rate |
| dac_delay_s | REF to the new code at dac6's inputs | core run's REF to clk_dac, plus the arrival run's clock-to-output of the code register |
| inject_delay_s | REF to the injected edge at out | core run |
| tdc_steps_s | step of each cell at each of its 16 trim codes | TDC alone, trim walk |
| tdc_base_s, ofs_table_s | q0's threshold at offset code 16, and the shift of every threshold at each offset code | TDC alone, q_cal at nine offset codes |
| tied_skew_s | d with cal_tie high | 625 MHz core run, tied frame (both rates) |
| free_stop_s | earliest reading of a free frame, where div_sel's REF window opens | 625 MHz core run in the step calibration's state; at 500 MHz its lag from ctset to the passed edge scaled by the ring period |
| kappa | echo of the previous frame's departure from lock | 625 MHz core run, injected frames with REF +20 ps and back (both rates) |
| inj_offset_s | the injected frames' level at lock less 8 T - T_ref of the core's free ring | core run, injected frames, through the echo |

The ring runs 0.2 to 1.1 % faster in the core than alone (doc/notes/model-band-scale.md), so the
band table is scaled by the core's free-running frequency at the measured band and code. The
injection offset then holds stop minus start with the edges coincident at out and the change
that injection makes to the frame against the free ring. The runs below fitted it at -15.5 to +25.1 ps.

The plant costs about 3 us a frame in pure Python. `simulate()` closes the loop with the filter
of the RTL (acc += Ki x code with four fractional bits, dac = acc // 16 held within 0 to 63), and
`follow()` starts it from a transistor run's state, with the first frame matched to the
transistor run's frame error. `replay()` takes the same state but drives the DAC from a
transistor run's recorded TDC codes through the same filter, so that it gives the plant's
response to the transistors' own decisions. Its REF phase steps and REF period steps are both
departures from the nominal REF, so the echo acts on them alike.

`fit_kappa()` fits kappa to injected frames at fixed codes. With L[n] = c0 + c1 n the frames'
level at lock, allowed to drift, the plant gives d[n] + r[n] = A + B n - kappa d[n-1], which is
linear in A, B and kappa. The first frame enters only as the regressor of the second, so it may
still carry the free or tied frames before it. At least six frames are needed, with a REF
departure of at least 5 ps before the last one.

## Loop and bandwidth

With d[n] the DAC code set after frame n, the linearised loop is

    e[n] = s[n] - 8 Tcode (a d[n-1] + (1 - a) d[n-2])
    d[n] = d[n-1] + (Ki / LSB) e[n]

so the open loop is L(z) = g (a z^-1 + (1 - a) z^-2) / (1 - z^-1) with g = Ki x 8 x Tcode / LSB.
The echo delays the unsettled part of a new code, so with it the plant is
8 Tcode (z^-1 - (1 - a)(z^-1 - z^-2) / (1 + kappa z^-1)), whose gain at DC is the same. At
g = 0.2 and a = 0.6 a kappa of 0.25 lowers the bandwidth by 0.05 MHz.
The bandwidth is the first frequency at which |L / (1 + L)| falls below -3 dB. Tcode is the
slope of a straight line through the ring alone's periods at five codes 4 apart about the code
where the fitted model locks, in the band that band search picks; the fitted DAC curve is not
used there, since at ff_cold, 500 MHz, band 0, it gave 2.68 ps a code where the ring gives 2.87.
LSB is the mean step of the eight cells at the trims that the chip's step calibration leaves
(frames.chip_trim, the widest step at or below 15 ps). Ki is 3/16, the reset value, at both
rates; at 4/16 the fast corner's bandwidth passed 6 MHz. A whole frame of added latency raises the bandwidth from 2.79 to 3.86 MHz at g = 0.2
(closed forms in model/loop.py, checked by tests/test_model.py).

## Random jitter

The output time error is taken at every output edge. Edge m of a frame carries the injected
edge's error and the m ring cycles before it, each with its own period noise and the DAC's
correction. The sources are drawn from seeded generators at the output rate, run through these
equations one at a time with the filter in the loop, and the spectrum of the time error is
integrated from 10 kHz to half the output frequency. The sources are independent, so their
variances add.

| Source | How it is obtained |
|---|---|
| ring, white and flicker | impulse sensitivity from 30 charge kicks of 2 fC in one transient (stage 1, stage 4 and the mux, stage 1 standing for stages 1 to 3), and the current noise into each node from .noise with every ring node held at its level at 16 points of the cycle; rising and falling edges are taken as independent devices for flicker |
| DAC and bias current | .noise of both mirror gates with the ring held still, through the gate voltage a code and the period a code; both gates are summed coherently, which is an upper bound |
| TDC | quantisation as white noise of LSB^2/12 on every reading, and its own noise |
| output buffer and injected edge | white noise on every edge and on the injected edge |

The TDC's own noise, the buffer's and the injected edge's are scaled from the ring's own noise
for one transition (12, 2 and 6 transitions), not taken from .noise of those blocks. They are a
small part of the total. The ring's sources come from the 625 MHz band for both rates, because
its share is under 1 ps: the two bands' white and flicker figures differed by 3 and 5 % at tt
and by 10 and 29 % at ff_cold, and taking the 625 MHz ones at 500 MHz moved rj_500 by 0.01 ps
at tt (base run of the model bench, whose files were refitted both ways).

The echo moves every injected edge by -kappa times the previous frame's departure from its
codes' steady state, that is its noise and the part of its DAC correction still settling, and
the TDC reads it too. For slow period noise it takes part of each frame's error back at the
next injected edge, so rj falls slightly as kappa rises: by 0.08 ps at kappa 0.07 and 0.09 ps at
0.25 on tt's sources. The TDC's own reading noise takes no part.

The plan's budget expected about 9 ps at 625 MHz, and the model gives 3 to 4.5 ps. The ring's own
share is near 1 ps where the plan had 7 ps. Injection lets the ring gather at most seven cycles
of jitter, and its cycle jitter from white noise is about 0.5 ps (close to the usual estimate for
a ring of this power), so the ring adds only the root of 3.5 cycles. The TDC's share is under
1 ps where the plan had 5 ps, because a quantisation error moves the output only through the
integral gain and spreads over the frame. The DAC and bias current set most of the total, as the
plan expected.

The DAC's hunting between two codes is deterministic jitter and is counted in the loop bench's
dj, not here.

## Model bench

The bench runs these ngspice jobs at its corner, two at a time by default (`--workers`), one
thread each, with fixed seeds. Every deck reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

| Job | What it measures |
|---|---|
| arrival | the core with the code register holding band 32 and DAC 21, its inputs flipped to the complement at one REF edge; REF to clk_dac and each flop's clock-to-output at a 20 ps step |
| coarse, fine | ring alone at DAC 32 in bands 0, 16, 32, 48 and 63, then two bands either side of each target's guess |
| dac625, dac500 | the chosen band at four more codes, and the settling of a step from 32 to 40 at 100 steps a cycle |
| tdc | trim walk of every cell, thresholds at the chosen trims, q_cal at nine offset codes |
| core625_finder | the same core at 50 steps a ring cycle at the free ring's lock code: 1.75 frames free, then three injected frames, whose level gives the injected lock code |
| core625 | whole core without the logic, with the 50 fF load, at 100 steps a ring cycle: 1.75 frames free, one tied frame, then seven injected frames at the injected lock code that the finder gives (in the band that a band search picks), whose REF edges move 20 ps late for two frames and back |
| core500 | the same at 500 MHz without the tie and the REF steps: 1.75 frames free, then three injected frames |
| code625, code500 | ring alone in the locking band at the model's lock code and 4 and 8 codes either side, for the loop's Tcode |
| stepcal625 | the core at 50 steps a ring cycle with inj_en and cal_tie low at DAC 16 or 48, as the step calibration holds it: six judged frames give free_stop_s as the divsel bench reads it, and stop - start of each frame |
| isf625 | charge kicks in one transient |
| noise625, control625, control500 | .noise of the ring nodes in the 625 MHz band, and of the mirror gates at each rate |

The echo and the level at lock are read at the injected lock code because they move with the
operating point: at ss_hot kappa came out 0.067 at the free ring's lock code, 150 ps from lock,
and 0.169 at the finder's code, about 50 ps from it (doc/notes/model-echo-at-lock.md). The core
runs take 100 steps a ring cycle because the injected frame errors move with the step.
At 50 steps the injection offset came out 3.8 ps and kappa 0.05 away from 223 steps
(doc/notes/model-core-timestep.md). The 625 MHz run gives kappa and the tied skew for both rates,
and the 500 MHz run its own free ring, delays, power and level at lock, the first injected
frame's departure taken out through kappa.

It then prints `bw_625_mhz`, `bw_500_mhz`, `rj_625_ps`, `rj_500_ps`, `fom_625_db`, `fom_500_db`,
`power_625_mw` and `power_500_mw` (the analog power of the injected core run, used for the figure
of merit), `kappa`, and `coldstart_ok`, which is 1 only when the logic's `coldstart()` in
benches/logic.py reaches lock at both rates around the fitted parameters. The fitted parameters
are written to params_625.json and params_500.json in the bench's folder, and the log ends with
each job's ngspice CPU.

`measure(env, folder, noise=False, rates=(625,))` gives the 625 MHz parameters alone, kappa and
dac_tau_s included, from the coarse and fine bands, dac625, tdc, the finder and core625 runs. The
loop bench needs the 625 MHz parameters of both rates' fit (the fine bands differ with the rates):
in a signoff run it reads them from fit.json, which the model bench writes in its folder as soon as
both rates are fitted, while it holds fit.lock there; run alone, it calls
`measure(env, folder, noise=False, rates=(625, 500))` itself. fit.json also holds each rate's REF
path in its injected core run (REF to ref_inj, start and clk_ref, clk_rt after start, clk_ref
after clk_rt, means over the first two injected frames), and the loop bench takes from the fit
its band, the ring at DAC 0, 32 and 63, the injected lock code at which its runs in lock start,
the tied skew that sets its offset code, and those delays, which fit its stand-in divider and
end its runs (doc/notes/loop-prep-from-model.md).

## Results

Model bench, extracted TDC and the other blocks schematic, with the code register at the DAC
(netlists of commit 51f23ff, bench of commit aa9e81e), one run a corner (runs build/sim/model,
model_ss and model_ff):

| Corner | bw_625 (MHz) | bw_500 (MHz) | rj_625 (ps) | rj_500 (ps) | kappa | fom_625 (dB) | fom_500 (dB) | power 625, 500 (mW) | coldstart_ok | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.066 | 4.610 | 3.307 | 4.083 | 0.036 | -224.7 | -223.4 | 3.12, 2.71 | 1 | 638 |
| ss_hot | 2.637 | 2.963 | 2.855 | 3.873 | 0.169 | -226.5 | -224.5 | 2.75, 2.37 | 1 | 548 |
| ff_cold | 5.453 | 5.653 | 3.585 | 4.177 | 0.006 | -223.3 | -222.6 | 3.65, 3.18 | 1 | 834 |

The DAC arrival in the same runs, REF to clk_dac from the 625 MHz core run and the register's
clock-to-output from the arrival run:

| Corner | REF to clk_ref (ns) | REF to clk_dac (ns) | clock-to-output (ps), dac bits | dac_delay_s at 625, 500 MHz (ns) | share a at 625, 500 MHz | unsettled at the first frame's end, 625, 500 MHz |
|---|---|---|---|---|---|---|
| tt | 4.944 | 7.320 | 218 (204 to 231) | 7.537, 7.591 | 0.300, 0.425 | 0.102, 0.034 |
| ss_hot | 6.980 | 10.059 | 312 (297 to 328) | 10.371, 10.410 | 0.109, 0.226 | 0.377, 0.191 |
| ff_cold | 3.600 | 5.517 | 159 (152 to 167) | 5.676, 5.732 | 0.451, 0.550 | 0.029, 0.009 |

Before the register (bench of commit f13161d, runs new_tt, new_ss_hot and new_ff_cold) the code
arrived 1 ps after clk_ref and the same bench gave:

| Corner | bw_625 (MHz) | bw_500 (MHz) | rj_625 (ps) | rj_500 (ps) | kappa | fom_625 (dB) | fom_500 (dB) | power 625, 500 (mW) | coldstart_ok | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.777 | 4.230 | 3.284 | 4.033 | 0.010 | -225.0 | -223.7 | 2.95, 2.60 | 0 | 612 |
| ss_hot | 2.551 | 2.818 | 2.882 | 3.893 | 0.067 | -226.7 | -224.6 | 2.60, 2.27 | 1 | 680 |
| ff_cold | 5.019 | 5.215 | 3.523 | 4.100 | -0.008 | -223.7 | -222.9 | 3.45, 3.05 | 1 | 859 |

The later arrival lowers the share of a new code in its first frame and adds peaking, so the
bandwidth rose at every corner, by up to 0.44 MHz (ff_cold, both rates), and ff_cold keeps
0.35 MHz to the 6 MHz limit. The model leaves out the part still unsettled at the end of the
first frame, which at ss_hot, 625 MHz, moves about 11 % of a code's effect from the second frame
into the third (doc/notes/model-dac-arrival.md).

The CPU is the user and system time of the whole `signoff sim` command, the logic's two cold
starts included (doc/notes/model-cpu.md). The arrival run took 22, 16 and 50 s of ngspice CPU
(tt, ss_hot, ff_cold). Before the register, the bench of f13161d against that of 9209510 on the same
netlists (tt, ss_hot, ff_cold: bw_625 3.722, 2.548, 4.918; bw_500 4.127, 2.828, 5.128; rj_625
3.294, 2.957, 3.502; rj_500 4.028, 4.089, 4.099 ps; coldstart_ok 1 at every corner), the DAC
settling now reads 2.2 to 4.3 ns where it read 1.4 to 2.6 ns, the code arrives 0.35 ns earlier,
and the core runs take 100 steps a cycle. The bandwidths rose by up to 0.10 MHz (bw_500 at tt,
bw_625 at ff_cold) and rj_500 at ss_hot fell by 0.20 ps; the rest moved less.

In the runs of f13161d the logic's cold start at tt, 625 MHz, ended its band search in band 45,
one band from the nearest, on a tie of its 256-cycle counts (doc/notes/model-coldstart-band-tie.md),
so coldstart_ok was 0 there. With the register it reached band 46 and lock at both rates, at
every corner. kappa comes out at 0.006 (ff_cold), 0.036 (tt) and 0.169 (ss_hot) from the core
runs' REF steps at fixed codes, with fit residuals of 0.3 to 0.5 ps, so at ff_cold the echo of a
20 ps step is within the residual. The loop bench's stepped-minus-twin response at ss_hot, -29.3
then +7.45 ps, suggested about 0.25 in a closed loop.

The planted fault tests/faults/dac_unit_wide.patch draws every binary DAC unit three times too
wide. On a patched copy at ss_hot, the corner of the lowest bandwidth, the loop gain rose to 0.49
and 0.65, and bw_625 and bw_500 to 13.3 and 13.7 MHz (run fault_ss_hot, bench of f13161d), and at
tt to 0.61 and 0.78 with 15.2 and 15.0 MHz (run fault_tt), so both bandwidth rows fail. The fault
was not rerun at ff_cold with this bench.

## Sweep

`make model-sweep` runs model/sweep.py, which repeats the bench's measurements and fit at the
typical process over 1.71 to 1.89 V and -40 to 125 C and writes doc/model_sweep.md, failures
included. It takes about 10 CPU-minutes a point and is not part of CI. Its one run so far kept
the bandwidth within 3.1 to 4.7 MHz and the random jitter within 3.0 to 4.6 ps at both rates.
