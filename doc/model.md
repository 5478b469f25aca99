# Phase-domain model

The model describes the loop one reference frame at a time. Injection resets the ring's phase at
every eighth rising edge, so the TDC reads the error of one whole frame and the ring carries no
phase from one frame into the next. The only integrator in the loop is the filter's accumulator.
The model is fitted at each corner to transistor runs of the blocks (schematic), and its jitter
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
figures. Its `measure(env, folder, noise=False)` does the measuring and fitting for other scripts.

## Frame-level model

The plant's TDC input is d = t_stop - t_start at the TDC's pins. With injection on it is

    d = 8 T - T_ref + inj_offset

where T is the ring's mean period over the frame. A new DAC code reaches the DAC at clk_ref (plus
an allowance for the logic's clock-to-output), which is about 3 ns into the frame, and settles
through the mirrors. So a new code carries only a share a of its effect into its first frame and
all of it from the next frame on. With injection off, the REF edge's place against the ring's
gated edge walks by 8 T - T_ref a frame, modulo T, which the code-density calibration relies on.
With cal_tie high, d is the tied skew. Each threshold follows its cell's trim code and the offset
code, and the TDC saturates at +-4.

| Parameter | Meaning | Measured by |
|---|---|---|
| band_points | ring frequency at DAC 32 of the measured bands, interpolated geometrically between them | ring alone, scaled to the core's free-running ring |
| dac_gain, dac_curve | relative frequency change a code, and its curvature | ring alone at codes 0, 16, 32, 48 and 63 of the chosen band |
| dac_tau_s | time constant of the period after a DAC step | ring alone, step from 32 to 40 |
| dac_delay_s | REF to the new code at the DAC | core run, REF to clk_ref plus 0.35 ns |
| inject_delay_s | REF to the injected edge at out | core run |
| tdc_steps_s | step of each cell at each of its 16 trim codes | TDC alone, trim walk |
| tdc_base_s, ofs_table_s | q0's threshold at offset code 16, and the shift of every threshold at each offset code | TDC alone, q_cal at nine offset codes |
| tied_skew_s | d with cal_tie high | core run, tied frames |
| inj_offset_s | d in the injected frames less 8 T - T_ref of the core's free ring | core run, injected frames |

The ring runs 0.2 to 1.1 % faster in the core than alone (doc/notes/model-band-scale.md), so the
band table is scaled by the core's free-running frequency at the measured band and code. The
injection offset then holds stop minus start with the edges coincident at out and the change
that injection makes to the frame against the free ring. The runs below fitted it at -17 to
+18 ps.

The plant costs about 3 us a frame in pure Python. `simulate()` closes the loop with the filter
of the RTL (acc += Ki x code with four fractional bits, dac = acc // 16 held within 0 to 63), and
`follow()` starts it from a transistor run's state, with the first frame matched to the
transistor run's frame error.

## Loop and bandwidth

With d[n] the DAC code set after frame n, the linearised loop is

    e[n] = s[n] - 8 Tcode (a d[n-1] + (1 - a) d[n-2])
    d[n] = d[n-1] + (Ki / LSB) e[n]

so the open loop is L(z) = g (a z^-1 + (1 - a) z^-2) / (1 - z^-1) with g = Ki x 8 x Tcode / LSB.
The bandwidth is the first frequency at which |L / (1 + L)| falls below -3 dB. Tcode is taken at
the band and code where the fitted model locks, and LSB is the mean trimmed step. Ki is 4/16 at
both rates. A whole frame of added latency raises the bandwidth from 2.79 to 3.86 MHz at g = 0.2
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
small part of the total.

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
| coarse, fine | ring alone at DAC 32 in bands 0, 16, 32, 48 and 63, then two bands either side of each target's guess |
| dac625, dac500 | the chosen band at four more codes, and the settling of a step from 32 to 40 |
| tdc | trim walk of every cell, thresholds at the chosen trims, q_cal at nine offset codes |
| core625, core500 | whole core without the logic, with the 50 fF load: free frames, tied frames, then injected frames at the free ring's lock code |
| isf625, isf500 | charge kicks in one transient |
| noise625, noise500, control625, control500 | .noise of the ring nodes and of the mirror gates |

It then prints `bw_625_mhz`, `bw_500_mhz`, `rj_625_ps`, `rj_500_ps`, `fom_625_db`, `fom_500_db`,
`power_625_mw` and `power_500_mw` (the analog power of the injected core run, used for the figure
of merit), and `coldstart_ok`, which is 1 only when the logic's `coldstart()` in benches/logic.py
reaches lock at both rates around the fitted parameters. The fitted parameters are written to
params_625.json and params_500.json in the bench's folder.

## Results

Model bench, schematic, one run a corner:

| Corner | bw_625 (MHz) | bw_500 (MHz) | rj_625 (ps) | rj_500 (ps) | fom_625 (dB) | fom_500 (dB) | power 625, 500 (mW) | coldstart_ok | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.54 | 3.91 | 3.28 | 4.01 | -225.9 | -224.6 | 2.37, 2.14 | 1 | 6.9 |
| ss_hot | 2.55 | 2.87 | 2.95 | 4.08 | -227.5 | -225.1 | 2.06, 1.84 | 1 | 7.7 |
| ff_cold | 4.79 | 4.99 | 3.48 | 4.07 | -224.7 | -223.8 | 2.81, 2.54 | 1 | 10.6 |

These runs used the bench of commit 9c542c8, the ring of fec14fa and the RTL of b037de6. The CPU
is the user time of the whole `signoff sim` command, the logic's two cold starts (about 75 s)
included. At ff_cold the 500 MHz target lies below band 0 at DAC 32, so band 0 is taken and the
model locks there at DAC 20. The core runs cost most of the CPU (126 s at tt, 247 s at ff_cold),
followed by the kicks, the ring-alone runs and the TDC.

The planted fault tests/faults/dac_unit_wide.patch draws every binary DAC unit three times too
wide. On a patched copy at tt the loop gain rose to 0.59 and 0.75, and bw_625 and bw_500 to 14.3
and 14.5 MHz (model bench, tt, schematic), so both bandwidth rows fail.

## Sweep

`make model-sweep` runs model/sweep.py, which repeats the bench's measurements and fit at the
typical process over 1.71 to 1.89 V and -40 to 125 C and writes doc/model_sweep.md, failures
included. It takes about 10 CPU-minutes a point and is not part of CI. Its one run so far kept
the bandwidth within 3.1 to 4.7 MHz and the random jitter within 3.0 to 4.6 ps at both rates.
