# Gemline

Gemline is a multiplying delay-locked loop (MDLL) that clocks the transmitter of
every lane of a serial-link transceiver on SKY130 at 1.8 V. It multiplies a
78.125 MHz reference by 8 to give 625 MHz for 1.25 Gb/s half-rate data, or a
62.5 MHz reference to give 500 MHz for 1.0 Gb/s. Both output edges launch data,
so the output's duty cycle matters as much as its jitter.

A five-stage current-starved ring runs at eight times the reference, and every
eighth rising edge is replaced by the reference edge through an injection
multiplexer in the ring's fifth stage. Injection resets the phase error that the
ring has gathered, so its noise never accumulates for more than eight cycles. A
split-path Vernier TDC compares the reference edge with the ring edge that it
replaces, and an integral loop at the reference rate trims the ring's starving
current through a 6-bit DAC until the two coincide. Switched-capacitor bands set
the coarse frequency.

```
 REF ──► div_sel: REF buffer, hold-back ──► ref_inj ──┐
            │ (clk_rt, clk_ref delayed)                 ▼
            │        ring_osc: stage-4 replica ──► refs ──► mux branch b ─┐
            │                  stages 1 to 4 ──► ring_in ──► mux branch a ─┴─► out (stage 5)
            │                  branch replicas (tie to refs on cal_tie) ──► start_raw, stop_raw
            ▼                                                                │
 div_sel: TSPC ÷8, select (SEL), arming, START/STOP gating ◄─────────────────┘
            │ START, STOP
            ▼
 vernier_tdc: 8 split-path cells, trim caps, restoring stages, 8 + 1 arbiters,
              5-bit offset bank, retiming flops ──► q[7:0], q_cal
 out ──► outbuf ──► CLK (50 fF)
 dac6 + bias ──► iring ──► ring_osc (1:4 mirrors)
 mdll_ctrl (SystemVerilog, on clk_ref) ◄── q, div_clk, register port ──► band, dac, trim, ofs, inj_en
```

## Status

Every analog block of the loop is hand-written transistors on sky130A, and the
Vernier TDC is drawn (layout/vernier_tdc.tcl, Magic's device generators), clean
in DRC and LVS in its own configuration (signoff/vernier_tdc.toml), and
extracted for capacitance. Every bench simulates the extracted TDC with the
other blocks schematic. The logic (mdll_ctrl) holds the start-up sequencer,
band search, step calibration by code density, offset calibration through the
tie, the integral filter, lock and loss-of-lock detection, track,
loss-of-reference detection and the register block (doc/registers.md). It runs
in the loop bench through d_cosim on Icarus, behind kit standard cells, in its
own self-checking cocotb bench around the phase-domain model's frame-level
plant, and through the kit's stock OpenROAD flow (flow/run.sh).

At tt the whole transistor loop enters by preset a few codes off, closes and
holds lock over its judged frames. At ss_hot and ff_cold two runs stand in for
it, as the specification allows: a settling run with the ring and divider
replaced by behavioural stand-ins fitted at the corner, and transistor runs
started in lock that show the right TDC count and a correction of the right sign
after a 30 ps REF step, and give the jitter and duty figures. The phase-domain
model (model/, doc/model.md) is fitted at every corner to the block benches and
gives the loop bandwidth, the random jitter estimate and the cold start at both
rates, with the logic's RTL in the loop.

The TDC word is captured on clk_ref and selects one of nine registered sums
within the frame, and the dac and band words are taken at the DAC by twelve kit
flops on clk_dac, a tap of div_sel's clk_ref chain, against which the flow's
slow and fast Liberty corners each close setup with the tap of their own analog
corner.

Still open, each with its reason in signoff/pending: DJ and the least duty at
ss_hot, whose twin run still carries the start from preset in its first judged
frame now that the DAC word lands later in the frame; the DAC's span and
step, the band step, supply shift, mux skew and the TDC's offset step at some
corners; the parts of the latest design review that are not built yet; the
bench finds that are not mended (among them the band capacitors' floating
bottom plates, whose drift the runs in lock still carry); and the misses at the
crossings (doc/crossings.md, not run again since the TDC was drawn). CI took
25 min 33 s and 175 CPU-minutes on 8 cores in the clean-clone run of 67b31f5 and
33 min 16 s and 213 CPU-minutes in that of 30ace9f, and from 29 to 41 minutes and
192 to 278 CPU-minutes in the runs before them as the machine's speed moved; the
30-minute and 200-CPU-minute budgets stand in signoff/pending with the floor by
bench (doc/cpu_times.md). The datasheet
(doc/datasheet.md) gives the figures with their runs, doc/budget.md the jitter
and power budget, and doc/design_review.rst the review findings and what covers
each.

## Results

Only a `signoff run` that ends in SIGNOFF PASS is signed off. Every row that is
not met yet, and every part of the specification not built yet, stands in
[signoff/pending](signoff/pending) with its reason.

<!-- results: begin -->
Made by doc/results_table.py from `signoff run signoff/gemline.toml` in the clean-clone CI run of a589d2e (verdict OPEN).
Transistor figures are from runs on the extracted TDC with the other blocks schematic (signoff's status column says schematic because those blocks are), the model rows from the model fitted to such runs at each corner, and the loop rows at ss_hot and ff_cold from the pair of runs that doc/datasheet.md describes. The tt column gives every figure at the typical corner (both temperatures, or every sample, as a range).

| Row | Limit | tt | Worst | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Transistor loop reaches and holds lock from preset codes and a phase error, typical corner (transistor loop) | at least 1 | 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Transistor loop reaches and holds lock from preset codes and a phase error (transistor loop) | at least 1 | 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Deterministic jitter of the injected cycle against the others, peak-to-peak, after trim, 625 MHz (transistor loop) | at most 30 | 16.4 | 116.12 | ps | ss_hot | 7.73 | 116.12 | missed on the schematic |
| The same deterministic jitter with the TDC untrimmed, printed for comparison (transistor loop) | no limit |  |  | ps |  |  |  | not measured (stretch) |
| Least output duty cycle into the 50 fF serializer load, 625 MHz (transistor loop) | at least 47 | 50.21 | 46.51 | % | ss_hot | 46.51 | 51.02 | missed on the schematic |
| Greatest output duty cycle into the 50 fF serializer load, 625 MHz (transistor loop) | at most 53 | 50.87 | 51.34 | % | ff_cold | 49.93 | 51.34 | met on the schematic |
| Supply power of every analog block in the locked loop at 625 MHz (transistor loop); the logic's is added by the goal total_power_mw | at most 6 | 3.191 | 3.191 | mW | tt | 3.191 | 3.191 | met on the schematic |
| Model against transistors on the response to a 30 ps reference phase step (transistor loop and model) | at most 20 | 16.2 | 16.2 | % | tt | 3.9 | 16.2 | met on the schematic |
| Failed checks of the logic's self-checking bench around the model, with a case where calibration can't succeed (logic bench) | at most 0 | 0 | 0 |  | tt | 0 | 0 | met |
| Cases run by the logic's self-checking bench (logic bench) | at least 6 | 19 | 19 |  | tt | 19 | 19 | met |
| Outputs with an unknown bit after reset, in Icarus (logic bench) | at most 0 | 0 | 0 |  | tt | 0 | 0 | met |
| Detailed-route DRC and antenna violations of the logic in the kit's stock OpenROAD flow (logic flow) | at most 0 | 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow corner, 5 % derate (logic flow) | at least 0 | 0.1355 | 0.1355 | ns | tt | 0.1355 | 0.1355 | met |
| Worst hold slack at the slow corner, 5 % derate (logic flow) | at least 0 | 0.484 | 0.484 | ns | tt | 0.484 | 0.484 | met |
| Worst setup slack at the fast corner, 5 % derate (logic flow) | at least 0 | 0.1802 | 0.1802 | ns | tt | 0.1802 | 0.1802 | met |
| Worst hold slack at the fast corner, 5 % derate (logic flow) | at least 0 | 0.1013 | 0.1013 | ns | tt | 0.1013 | 0.1013 | met |
| Power of the logic at the reference rate, typical Liberty corner (logic flow) | no limit | 1.873 | 1.8733 | mW | tt | 1.8733 | 1.8733 | measured (stretch) |
| Loop bandwidth at 625 MHz after trim (model) | at least 1, at most 6 | 3.156 | 2.199 | MHz | ss_hot | 2.199 | 3.912 | met on the schematic |
| Loop bandwidth at 500 MHz after trim (model) | at least 1, at most 6 | 3.353 | 4.473 | MHz | ff_cold | 2.612 | 4.473 | met on the schematic |
| Integrated random jitter, 10 kHz to 312.5 MHz, at 625 MHz: an estimate from .noise and simulated sensitivities of ring, DAC and TDC (model) | at most 15 | 3.267 | 3.548 | ps | ff_cold | 2.816 | 3.548 | met on the schematic |
| Integrated random jitter, 10 kHz to 250 MHz, at 500 MHz: an estimate from .noise and simulated sensitivities of ring, DAC and TDC (model) | at most 15 | 4.031 | 4.156 | ps | ff_cold | 3.838 | 4.156 | met on the schematic |
| Stretch: integrated random jitter at 625 MHz at typical, estimate (model) | at most 10 | 3.267 | 3.267 | ps | tt | 3.267 | 3.267 | met on the schematic (stretch) |
| Stretch: integrated random jitter at 500 MHz at typical, estimate (model) | at most 10 | 4.031 | 4.031 | ps | tt | 4.031 | 4.031 | met on the schematic (stretch) |
| Cold start through band search and TDC calibration to lock, at both rates (model) | at least 1 | 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Jitter-power figure of merit at 625 MHz, 10*log10((rj/1 s)^2 * P/1 mW) (model with block-bench power) | no limit | -224.7 | -224.69 | dB | tt | -226.52 | -223.31 | measured on the schematic (stretch) |
| Jitter-power figure of merit at 500 MHz (model with block-bench power) | no limit | -223.5 | -223.49 | dB | tt | -224.49 | -222.54 | measured on the schematic (stretch) |
| Smallest step of the eight Vernier cells after trim, fixed-seed mismatch run (extracted transistor bench) | at least 10 | 12.44 to 13.63 | 11.78 | ps | ss_hot sample 4 | 11.78 | 13.79 | met |
| Largest step of the eight Vernier cells after trim, fixed-seed mismatch run (extracted transistor bench) | at most 25 | 14.46 to 15.88 | 16.41 | ps | ff_cold sample 8 | 13.95 | 16.41 | met |
| Output levels of the TDC, saturating beyond +-4 LSB (transistor bench) | at least 9, at most 9 | 9 | 9 |  | tt | 9 | 9 | met |
| Lowest output frequency over all bands and DAC codes (transistor bench) | at most 500 | 336.6 to 338.1 | 485.2 | MHz | ff_cold temp=-40 | 240.97 | 485.2 | met on the schematic |
| Highest output frequency over all bands and DAC codes (transistor bench) | at least 625 | 896.9 to 898.7 | 702.93 | MHz | ss_hot temp=-40 | 702.93 | 1186.3 | met on the schematic |
| Least overlap of adjacent bands, as a share of the smaller band's fine range (transistor bench) | at least 25 | 50.34 to 61.18 | 33.39 | % | ss_hot temp=125 | 33.39 | 67.11 | met on the schematic |
| REF to clk_rt: the TDC's arbiters must have decided before the retiming flops close (schematic) | at least 1 | 2.779 | 2.186 | ns | ff_cold | 2.186 | 3.653 | met on the schematic |
| clk_rt to clk_ref, so that the accumulator takes this frame's code in the same frame (schematic) | at least 1.2 | 2.063 | 1.323 | ns | ff_cold | 1.323 | 3.209 | met on the schematic |
| clk_ref to the DAC word's clock at the DAC flops, at least the SDC's dac_tap_slow (schematic) | at least 4.3 |  | 4.409 | ns | ss_hot | 4.409 | 4.409 | met on the schematic |
| clk_ref to the DAC word's clock at the DAC flops, at least the SDC's dac_tap_fast (schematic) | at least 1.9 |  | 2.724 | ns | ff_cold | 2.724 | 2.724 | met on the schematic |
| clk_ref to the DAC word's clock at the DAC flops, printed (schematic) | no limit | 3.383 | 3.383 | ns | tt | 3.383 | 3.383 | measured on the schematic (stretch) |
| REF to the DAC flops' Q: the tap plus the flop's clock-to-q into dac6's load, printed (schematic) | no limit | 8.529 | 8.529 | ns | tt | 6.46 | 11.69 | measured on the schematic (stretch) |
| SEL still high, or the ring stopped, after REF stops low or sticks high (schematic) | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Runt pulses on ring_out or the divider clock when injection is armed at eight ring phases (schematic) | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Armings at eight ring phases whose first injected edge is more than 50 ps from REF's nominal path delay (schematic) | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The TSPC divider divides by eight at 1.3 times the highest band frequency (schematic) | at least 1 | 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Width of the SEL window in lock at 625 MHz, printed (schematic) | no limit | 860.7 | 860.7 | ps | tt | 847.7 | 867.4 | measured on the schematic (stretch) |
| Stop minus start at the TDC pins when the ring's own edge and the injected edge coincide at out, printed (schematic) | no limit | -1.223 | -1.223 | ps | tt | -1.72 | -0.3076 | measured on the schematic (stretch) |
| Distance of the output's duty cycle from 50 % in the divider bench, printed (schematic) | no limit | 0.3293 | 0.3293 | % | tt | 0.3293 | 1.154 | measured on the schematic (stretch) |
| Offset at the injection point that a calibration through the tie leaves: stop minus start at the TDC's pins with the two edges coincident at out, less the same with cal_tie high (schematic) | at least -5, at most 5 | -0.2545 | 1.148 | ps | ss_hot | -1.026 | 1.148 | met on the schematic |
| SEL's fall before ring_in's next transition after the injected edge, in stage delays of band 63, worst of bands 0 and 63 (schematic) | at least 1 | 1.835 | 1.734 |  | ss_hot | 1.734 | 1.904 | met on the schematic |
| The mux's inverted enable back on before ring_in's next transition after the injected edge, in stage delays of each band, worst of bands 0 and 63 (schematic) | at least 1 | 1.287 | 1.207 |  | ss_hot | 1.207 | 1.337 | met on the schematic |
| Least lead of SEL over the REF path's edge at the mux, over arming phases across a ring period (schematic) | at least 160 | 302.6 | 210.8 | ps | ff_cold | 210.8 | 515.4 | met on the schematic |
| Output duty cycle into 50 fF at 625 MHz in lock, divider bench; the loop rows duty_low and duty_high bind in the loop (schematic) | at least 47, at most 53 | 50.33 | 51.15 | % | ff_cold | 49.61 | 51.15 | met on the schematic |
| With inj_en and cal_tie low, the earliest stop minus start at the TDC's pins of the ring edge that the REF window passes, at least 150 ps below the TDC's widest range of +-100 ps (schematic) | at most -250 | -571.6 | -358 | ps | ff_cold | -844.2 | -358 | met on the schematic |
| The same window's latest reading, one detuned ring period after its opening at 625 MHz, at least 150 ps above the TDC's range (schematic) | at least 250 | 992.4 | 729.4 | ps | ss_hot | 729.4 | 1214 | met on the schematic |
| Frames of the step calibration's run that pass other than one STOP rise, and STOP runts (schematic) | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Duty change through the output buffer against the ring's own, printed (schematic) | no limit | -0.5135 | -0.5135 | % | tt | -2.417 | 0.9312 | measured on the schematic (stretch) |
| Highest over lowest frequency of all bands and codes, with the mux stage and the switches' off capacitance (schematic) | at least 2.3 | 2.658 to 2.665 | 2.431 |  | ff_cold temp=125 | 2.431 | 2.917 | met on the schematic |
| Largest step between adjacent bands, at most half the DAC span, so that a track band step lands far from the other rail (schematic) | at most 3 | 2.7 to 2.9 | 3.17 | % | ss_hot temp=125 | 2.52 | 3.17 | missed on the schematic |
| DAC span over 63 codes as a share of the ring frequency, in the band nearest 625 MHz (schematic) | at least 5, at most 6 | 6.73 to 7.66 | 9.04 | % | ff_cold temp=-40 | 4.97 | 9.04 | missed on the schematic |
| Period change a DAC code at the low end of the band nearest 625 MHz, so that a code moves a frame by less than the TDC's LSB (schematic) | at most 1.5 | 1.83 to 2.095 | 2.47 | ps | ff_cold temp=-40 | 1.365 | 2.47 | missed on the schematic |
| Period change a DAC code at the high end of the band nearest 625 MHz (schematic) | at most 1.5 | 1.48 to 1.719 | 1.96 | ps | ff_cold temp=-40 | 1.13 | 1.96 | missed on the schematic |
| Time for a DAC step to settle in the ring's period, through the 1:4 mirrors (schematic) | at most 3 | 1.399 to 2.657 | 2.657 | ns | tt temp=125 | 1.383 | 2.657 | met on the schematic |
| Largest change of the ring frequency at a fixed band and code over 1.71 to 1.89 V (schematic) | at most 4 | 1.36 to 3.25 | 4.76 | % | ss_hot temp=-40 | 1.36 | 4.76 | missed on the schematic |
| Skew between the mux's two inputs' paths to out on the edge that injection replaces, worst of bands 0 and 63 (schematic) | at most 5 | 2.96 to 3.26 | 5.47 | ps | ff_cold temp=125 | 1.35 | 5.47 | missed on the schematic |
| Highest output frequency over all bands and DAC codes at most eight times the SDC's div_clk frequency, 1 over div_period (schematic) | at most 1250 | 896.9 to 898.7 | 1186.3 | MHz | ff_cold temp=-40 | 702.93 | 1186.3 | met on the schematic |
| Every cell's trim bank moves its step monotonically over its 16 codes, fixed-seed mismatch run (schematic) | at least 1 | 1 | 1 |  | tt sample 1 | 1 | 1 | met |
| Least change of a cell's step between trim code 8 and code 0, so that an untrimmed step of 1.7 times 15 ps can be trimmed to 15 ps (schematic) | at least 10.5 | 13.47 to 13.97 | 10.83 | ps | ff_cold sample 8 | 10.83 | 17.92 | met |
| Least change of a cell's step between trim code 8 and code 15, so that an untrimmed step of 0.7 times 15 ps can be trimmed to 15 ps (schematic) | at least 4.5 | 11.92 to 12.2 | 8.37 | ps | ff_cold sample 1 | 8.37 | 15.64 | met |
| The 5-bit offset bank moves the TDC's zero monotonically over its 32 codes (schematic) | at least 1 | 1 | 1 |  | tt | 1 | 1 | met |
| Offset bank's reach below its centre code (schematic) | at most -60 |  | -67.78 | ps | ff_cold | -67.78 | -67.78 | met |
| Offset bank's reach above its centre code (schematic) | at least 60 |  | 62.98 | ps | ff_cold | 62.98 | 62.98 | met |
| Largest step of the offset bank between adjacent codes (schematic) | at most 5 | 5.15 | 5.58 | ps | ss_hot | 4.51 | 5.58 | missed |
| clk_rt at the TDC's pin to q[7:0] and q_cal at half supply, worst output and edge, into the logic's buf_1 inputs; at most the SDC's retime_cq (extracted transistor bench, nominal devices) | at most 0.45 | 0.325 | 0.42 | ns | ss_hot | 0.254 | 0.42 | met |
| Every TDC count over the phase step run's checked frames (its injected frames after the first) matches the frame error at the TDC's pins, on transistors (schematic) | at least 1 | 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| After a 30 ps REF phase step the accumulator moves against the frame error, on transistors (schematic) | at least 1 | 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Lock of the settling run with the ring and divider stand-ins fitted at the corner, printed (behavioural) | no limit |  | 1 |  | ss_hot | 1 | 1 | measured on the schematic (stretch) |
| Flops of the logic in the flow's layout, printed (logic flow) | no limit | 626 | 626 |  | tt | 626 | 626 | measured (stretch) |
| Flops of the logic whose clock runs in lock and track, with the logic bench's lock_and_track activity, printed (logic flow) | no limit | 204 | 204 |  | tt | 204 | 204 | measured (stretch) |
<!-- results: end -->

## Set-up

Two commands set up a fresh machine and run the work. The first runs the main
job, the loop bench at the typical corner (the closed transistor loop with its
jitter, duty, phase-step and frequency-step runs, with the TDC's layout built
and extracted first), and prints the bench's progress as it goes. It took about
24 minutes of wall time and 63 CPU-minutes with three cores of the pool while
other simulations loaded the machine (loop bench run tt2, doc/notes/loop-runs-cpu.md); run
alone it also makes the model bench's block runs, which in a signoff run it reads from the
model bench beside it. The second builds everything and runs the tests and the sign-off, as
CI does.

```
make loop
bash .ci/run
```

`make test` is the test command that `.ci/run` calls after it has installed the
packages (from `requirements.txt` into a venv under build/).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every transistor bench, with d_cosim running the logic in Icarus |
| Icarus Verilog | the logic in the loop bench, its cocotb bench and its reset test |
| Yosys | a synthesis read of the RTL in the logic's tests, and synthesis in the flow |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the logic's stock sky130hd flow (flow/run.sh), timed at the slow and fast Liberty corners |
| Magic, netgen, KLayout | the TDC's layout (layout/vernier_tdc.tcl), its DRC, LVS and extraction, and its plot |
| Python 3 with numpy, scipy, pytest, cocotb, matplotlib | measurements, tests and plots |
| sky130A | the process kit, under `$PDK_ROOT` |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and mdll_core, the level above the blocks |
| rtl/ | mdll_ctrl and its modules |
| layout/ | the TDC's Magic script |
| flow/ | the logic's OpenROAD flow: its script, settings and SDC |
| model/ | the phase-domain model: frame-level plant, loop bandwidth, noise and the supply and temperature sweep |
| benches/ | the bench scripts, the measurements, the co-simulation wrapper and the behavioural stand-ins |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| benches/crossings/ | the configuration of the crossings, outside CI (`make crossings`) |
| tests/ | pytest cases, the logic's cocotb bench (tests/logic/), the planted faults (tests/faults/) and the inputs they use |
| doc/ | datasheet, design review, design notes, CPU times and plots |
