# Gemline MDLL datasheet

Gemline multiplies a lane reference by eight in a current-starved ring whose
every eighth rising edge is replaced by the reference edge. A split-path Vernier
TDC reads the error of each eight-cycle frame, and an integral filter at the
reference rate trims the ring's starving current through a 6-bit DAC. Bands of
switched MIM capacitors set the coarse frequency. After reset the controller
finds the band, calibrates the TDC and locks without help.

Every figure below says where it comes from. "Extracted TDC" means a transistor
run in which the Vernier TDC is its drawn layout (layout/vernier_tdc.tcl),
extracted for capacitance, and every other block is its hand-written netlist
with junction areas and estimated wire loads. "Schematic" means all blocks as
hand-written netlists. "Model" means the phase-domain model
(doc/model.md) fitted to the block benches at that corner, and its random
jitter figures are estimates from simulated sensitivities and device noise.
"Behavioural" marks the settling runs at ss_hot and ff_cold, in which the ring
and divider are stand-ins fitted at the corner.

## Operating modes

| Mode | Reference | Output | Ring period | Frame |
|---|---|---|---|---|
| 1.25 Gb/s | 78.125 MHz | 625 MHz | 1.600 ns | 12.8 ns |
| 1.0 Gb/s | 62.5 MHz | 500 MHz | 2.000 ns | 16.0 ns |

## Start-up

| Step | Frames | Time at 625 MHz | Time at 500 MHz |
|---|---|---|---|
| band search (six trials, both neighbours, the DAC step of the chosen band) | about 6,800 | 87 us | 109 us |
| step calibration (four passes of 2^17 frames) | 524,288 | 6.7 ms | 8.4 ms |
| offset calibration (two searches of five steps of 256 frames) | about 2,600 | 33 us | 42 us |
| lock entry to locked (32 frames within one LSB) | 32 to 35 | 0.45 us | 0.56 us |

The frame counts are the logic's (doc/registers.md), and the cold starts of the
model bench (RTL in Icarus around the frame model) reach lock in them. A preset
entry (one register write) skips to lock. An entry that does not
lock, with the code saturated and the DAC at a rail for 16 frames or without the
lock flag 1,024 frames after the entry (13 us at 625 MHz, 16 us at 500 MHz),
raises loss of lock and relocks or idles as after a loss in track
(doc/registers.md).

## Results

The sign-off table of the latest CI run is in the README.
The cold starts of the runs below before that of 44d36bb passed on a plant whose
free-running reading walked over one ring period while div_sel passed the
divider's eighth-cycle edge as STOP; in the run of 44d36bb the plant passed that
edge and they ended in cal_fail. div_sel's REF window for the step calibration
now makes the walk over one ring period.

### Clean-clone CI run of 44d36bb

This run sets the filter gain's reset value to 3/16 and takes the model's bandwidth at the
trims that the chip's step calibration leaves, with the DAC's step read from the ring alone
about the lock code (doc/model.md, Loop and bandwidth). Loop figures are from runs on the
extracted TDC with the other blocks schematic, the model's from block runs on the same netlists.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | tt: closure run; ss_hot and ff_cold: settling run with the count and sign checks of the transistor frames |
| deterministic jitter after trim, peak-to-peak | 15.51 ps | 116.12 ps, missed | 7.70 ps | 30 ps | twin run, frames 5 to 12 |
| duty cycle, least and greatest | 50.21, 50.87 % | 46.51 (missed), 49.93 % | 51.02, 51.33 % | 47 to 53 % | twin run |
| power of the analog blocks at 625 MHz | 3.186 mW | | | 6 mW at tt | twin run |
| model against transistors, worst step response | 16.3 % | 11.5 % | 5.8 % | 20 % | stepped runs less their twin |
| loop bandwidth, 625 and 500 MHz | 3.16, 3.35 MHz | 2.20, 2.61 MHz | 3.91, 4.47 MHz | 1 to 6 MHz | model, Ki 3/16 |
| random jitter, 625 and 500 MHz (estimate) | 3.27, 4.03 ps | 2.82, 3.84 ps | 3.55, 4.16 ps | 15 ps | model |
| cold start at both rates | 0 | 0 | 0 | 1 | model with the RTL: cal_fail, listed in signoff/pending |

At Ki 4/16 and these trims the fast corner's bandwidth was 6.045 and 7.022 MHz (model bench at
ff_cold on b83bd99, doc/notes/model-bandwidth-chip-trim.md). The runs of the sections below
were made at Ki 4/16, with the LSB at the trims nearest 15 ps.

### Clean-clone CI run of 30ace9f

This run adds the capture register and the nine registered sums, the DAC word's flops on
clk_dac, and the chip's own trim choice in the tdc bench. Loop and tdc figures are from runs on
the extracted TDC with the other blocks schematic, the model's from block runs on the same
netlists.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | tt: closure run; ss_hot and ff_cold: settling run with the count and sign checks of the transistor frames |
| deterministic jitter after trim, peak-to-peak | 13.76 ps | 116.12 ps, missed | 7.70 ps | 30 ps | twin run, frames 5 to 12 |
| the same, untrimmed | 13.35 ps | not run | not run | printed | untrimmed run |
| duty cycle, least and greatest | 50.21, 50.72 % | 46.51 (missed), 49.93 % | 51.02, 51.33 % | 47 to 53 % | twin run |
| power of the analog blocks at 625 MHz | 3.182 mW | 2.796 mW | 3.727 mW | 6 mW at tt | twin run, the code register included |
| model against transistors, worst step response | 16.5 % | 11.1 % | 5.8 % | 20 % | stepped runs less their twin |
| loop bandwidth, 625 and 500 MHz | 4.20, 4.79 MHz | 2.68, 3.04 MHz | 5.65, 5.85 MHz | 1 to 6 MHz | model |
| random jitter, 625 and 500 MHz (estimate) | 3.31, 4.10 ps | 2.84, 3.87 ps | 3.61, 4.21 ps | 15 ps | model |
| cold start at both rates | 1 | 1 | 1 | 1 | model with the RTL |
| TDC steps, nominal devices | 12.97 to 15.58 ps | 12.43 to 15.57 ps | 13.39 to 15.26 ps | 10 to 25 ps | tdc bench, chip's trims |
| retiming flops' clock-to-q | 0.325 ns | 0.420 ns | 0.254 ns | 0.45 ns, the SDC's | tdc bench |
| clk_ref to clk_dac | 3.383 ns | 4.409 ns | 2.724 ns | 4.3 ns at ss_hot, 1.9 ns at ff_cold | divsel bench |

At ss_hot the twin's first judged frame still carries the start from preset (-107.0 ps at the
TDC's pins after +157.5 ps in the frame before), because the DAC word now lands 11.7 ns after
REF there and the start's saturated codes act a frame later. Recomputed from the same saved waves
with the bench's own judge(), frames 6 to 12 give 23.13 ps of DJ and 49.23 to 49.93 % duty
(signoff/pending ``dj`` and ``duty_low``).

| Figure (logic flow, run of 30ace9f) | Value | Limit |
|---|---|---|
| detailed-route DRC, antenna, slew, capacitance and fanout violations | 0 | 0 |
| setup slack, slow Liberty corner, 5 % derate, DAC tap 4.3 ns | 0.233 ns | 0 |
| hold slack, slow | 0.224 ns | 0 |
| setup slack, fast Liberty corner, 5 % derate, DAC tap 1.9 ns | 0.192 ns | 0 |
| hold slack, fast | 0.144 ns | 0 |
| logic power at 78.125 MHz, typical Liberty, lock_and_track activity | 1.91 mW | printed |
| flops, and those clocked in lock and track | 626, 204 | printed |
| logic bench | 19 cases, 0 failures | 0 failures |

### Clean-clone CI run of fc916c3

The loop and tdc figures are from runs on the extracted TDC with the other blocks schematic,
the model's from block runs on the same netlists. The loop bench takes its band, the ring's
points, the lock code at which its runs in lock start, the tied skew and the REF path from the
model bench's fit at the same corner (doc/notes/loop-prep-from-model.md).

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | tt: closure run, every block transistors; ss_hot and ff_cold: settling run (ring and divider behavioural) with the count and sign checks of the transistor frames |
| deterministic jitter after trim, peak-to-peak | 7.80 ps | 20.88 ps | 9.11 ps | 30 ps | twin run, started in lock at the model's injected lock code |
| the same, untrimmed | 7.81 ps | not run | not run | printed | untrimmed run |
| duty cycle, least and greatest | 50.24, 50.80 % | 49.34, 50.13 % | 50.99, 51.44 % | 47 to 53 % | twin run |
| power of the analog blocks at 625 MHz | 2.988 mW | 2.623 mW | 3.512 mW | 6 mW at tt | twin run |
| model against transistors, worst step response | 7.2 % (frequency step; phase step 3.6 %) | 18.5 % | 3.4 % | 20 % | stepped runs less their twin, model replaying the transistors' codes |
| echo coefficient kappa | 0.034 | 0.169 | 0.008 | | model bench's core run at the injected lock code |
| loop bandwidth, 625 and 500 MHz | 3.77, 4.22 MHz | 2.52, 2.78 MHz | 5.01, 5.21 MHz | 1 to 6 MHz | model |
| random jitter, 625 and 500 MHz (estimate) | 3.25, 4.00 ps | 2.84, 3.84 ps | 3.50, 4.08 ps | 15 ps | model |
| cold start at both rates | 1 | 1 | 1 | 1 | model with the RTL |

| Figure (logic flow, run of fc916c3) | Value | Limit |
|---|---|---|
| detailed-route DRC and antenna violations | 0 | 0 |
| setup slack, slow Liberty corner, 5 % derate | -1.76 ns | 0, missed |
| hold slack, slow | 0.43 ns | 0 |
| setup slack, fast Liberty corner, 5 % derate | -0.26 ns | 0, missed |
| hold slack, fast | 0.14 ns | 0 |
| logic power at 78.125 MHz, typical Liberty | 1.93 mW | printed |
| logic bench | 18 cases, 0 failures | 0 failures |

The route row now also counts the pins past their Liberty's max slew, capacitance and fanout
at both Liberty corners; on the routed database of the CI run of 5180588 there were none
(doc/notes/flow-route-violations.md).

The runs in lock start at the model's injected lock code (26.96, 24.61 and 34.97 before
rounding), and the twin settles 0.5 to 1.5 codes above it (27.50, 26.14 and 35.50); at ss_hot
its frame errors also drift by about 2 ps a frame at a fixed code (signoff/pending
``loop_start_code`` and ``ring_band_float``). In the CI runs of 6f3c140 to 4551f9b, whose runs
in lock started at a code from the loop bench's own band sweep, 0.9 to 2.1 codes below the
twin's, DJ read 15.34, 28.52 and 9.12 ps and the worst step error 6.9, 6.5 and 3.4 %. At
ss_hot the twin now moves its DAC a code in frames where the stepped run does not, and the
model, replaying both, puts that code a frame later than the transistors, which takes the step
error there to 18.5 % of the 30 ps response. The sections below hold earlier runs' figures,
each with its run.

### With the drawn TDC

These figures come from runs with the TDC drawn and extracted, the retimed
clk_rt and the look-ahead filter, made on the working tree before the last CI
run: the loop bench at each corner (`signoff sim signoff/gemline.toml loop`,
extracted TDC of commit 5f95f46, other blocks schematic), the tdc bench through
signoff/vernier_tdc.toml (extracted TDC of commit 6ffa226, the final one, whose
lines are 3.5 times the first drawing's against 3 times in 5f95f46) and the flow
bench (logic flow, commit aefe3ff).

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | tt: closure run; ss_hot and ff_cold: settling run (behavioural) with the count and sign checks |
| TDC count right in every checked frame, right sign after a 30 ps REF step | 1, 1 | 1, 1 | 1, 1 | 1 | phase-step run |
| deterministic jitter after trim, peak-to-peak | 8.33 ps | 12.59 ps | 8.36 ps | 30 ps | trimmed run |
| the same, untrimmed | 15.32 ps | not run | not run | printed | untrimmed run |
| duty cycle, least and greatest | 50.24, 50.69 % | 49.39, 49.88 % | 51.00, 51.38 % | 47 to 53 % | trimmed run |
| power of the analog blocks at 625 MHz | 2.908 mW | 2.550 mW | 3.426 mW | 6 mW at tt | trimmed run |
| model against transistors, worst step response | 32.5 % | 25.7 % | 47.8 % | 20 % | phase-step and (tt) frequency-step runs, missed |
| TDC steps after trim, ten samples | 13.61 to 16.24 ps | 13.37 to 16.81 ps | 13.84 to 17.19 ps | 10 to 25 ps | tdc bench, extracted |
| TDC levels | 9 | 9 | 9 | 9 | tdc bench, extracted |
| TDC start pin to last restored tap | 1.035 ns | 1.271 ns | 0.805 ns | 1.3 ns | tdc bench, extracted |

| Figure (logic flow) | Value | Limit |
|---|---|---|
| detailed-route DRC and antenna violations | 0 | 0 |
| setup slack, slow Liberty corner, 5 % derate | -1.86 ns | 0, missed |
| hold slack, slow | 0.53 ns | 0 |
| setup slack, fast Liberty corner, 5 % derate | -0.22 ns | 0, missed |
| hold slack, fast | 0.14 ns | 0 |
| logic power at 78.125 MHz, typical Liberty | 1.90 mW | printed |

The clean-clone CI run of commit d49b391 simulated the final TDC (6ffa226) in
the loop bench at tt and ss_hot before its ff_cold run timed out: at tt locked 1,
DJ 8.38 ps after trim and 15.08 ps untrimmed, duty 50.24 to 50.67 %, power
2.985 mW, model agreement 21.6 %; at ss_hot locked 1, DJ 9.58 ps, duty 49.42 to
49.79 %, power 2.618 mW, model agreement 30.6 % (extracted TDC, other blocks
schematic). Its model bench gave bw_625 3.72, 2.55 and 4.92 MHz and rj_625
3.29, 2.96 and 3.50 ps (estimates) at tt, ss_hot and ff_cold.

The setup misses lie on the TDC code's path into the filter, which the flow
times with the specification's least clk_rt to clk_ref separation of 1.2 ns
(doc/notes/flow-tdc-code-path.md, doc/notes/logic-filter-lookahead.md).

### Before the TDC was drawn (schematic)

The figures below come from the clean-clone runs of `.ci/run` on 2026-12-21 at
commits 61bd37e and 692466f (signoff run of signoff/gemline.toml), whose
figures are equal. Every block was schematic, the TDC with its estimated wire
loads.

### Loop at 625 MHz (loop bench, schematic, logic in d_cosim)

At tt the whole transistor loop closes from a preset two codes off the
free-running lock code (closure run). At ss_hot and ff_cold a behavioural
settling run stands in for it, and transistor runs started in lock give the
rest. The trimmed and untrimmed runs take 7.17 ps steps. The untrimmed run is
made at tt only, to hold the bench's CPU.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | tt: closure run; ss_hot and ff_cold: settling run (behavioural) with the count and sign checks below |
| TDC count right in every checked frame | 1 | 1 | 1 | 1 | phase-step run |
| correction of the right sign after a 30 ps REF step | 1 | 1 | 1 | 1 | phase-step run |
| lock code, trimmed run against free-running | 27 against 28 | 26 against 29 | 35 against 35 | | trimmed run, band choice |
| deterministic jitter after trim, peak-to-peak | 9.70 ps | 12.11 ps | 9.33 ps | 30 ps | trimmed run |
| the same, untrimmed | 9.54 ps | not run | not run | printed | untrimmed run |
| injected cycle against the mean of the others | 5.11 ps | 1.25 ps | -9.13 ps | | trimmed run |
| duty cycle, least and greatest | 50.23, 50.55 % | 49.24, 49.75 % | 51.02, 51.49 % | 47 to 53 % | trimmed run |
| power of the analog blocks | 2.375 mW | 2.066 mW | 2.828 mW | 6 mW at tt | trimmed run |
| model against transistors, worst of the step responses | 20.1 % | 21.3 % | 40.0 % | 20 % | phase-step and (tt) frequency-step runs against the frame model, missed |

The model's agreement misses at every corner. Offline recomputations on the
same runs, with the DAC's gain and first-frame share measured on the transistor
loop, came to 18.6 %, 21.1 % and 3.8 % (doc/notes/loop-model-agreement.md).

### Loop dynamics and random jitter (model bench)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| loop bandwidth, 625 MHz | 3.54 MHz | 2.55 MHz | 4.79 MHz | 1 to 6 MHz |
| loop bandwidth, 500 MHz | 3.91 MHz | 2.87 MHz | 4.99 MHz | 1 to 6 MHz |
| random jitter, 10 kHz to 312.5 MHz, 625 MHz (estimate) | 3.28 ps | 2.95 ps | 3.48 ps | 15 ps |
| random jitter, 10 kHz to 250 MHz, 500 MHz (estimate) | 4.01 ps | 4.08 ps | 4.07 ps | 15 ps |
| analog power in the injected core run, 625 and 500 MHz | 2.37, 2.14 mW | 2.06, 1.84 mW | 2.81, 2.54 mW | |
| figure of merit, 625 MHz | -225.9 dB | -227.5 dB | -224.7 dB | |
| figure of merit, 500 MHz | -224.6 dB | -225.1 dB | -223.8 dB | |
| cold start to lock at both rates | 1 | 1 | 1 | 1 |

The figure of merit is 10 log10((rj / 1 s)^2 x P / 1 mW) with the analog power
only, because the logic's power needs its flow, which is not built yet.

### Jitter by source (model bench, estimates, ps rms)

| Source | tt 625 | tt 500 | ss_hot 625 | ff_cold 625 |
|---|---|---|---|---|
| ring devices, white and flicker | 0.99 | 0.97 | 1.02 | 0.93 |
| DAC and bias current | 2.98 | 3.74 | 2.64 | 3.20 |
| TDC quantisation and noise | 0.83 | 0.95 | 0.69 | 0.91 |
| output buffer and injected edge | 0.45 | 0.45 | 0.47 | 0.42 |

The DAC and bias figure is an upper bound (both mirror gates summed
coherently), and the TDC, buffer and injected-edge shares are scaled from the
ring's own noise (doc/model.md).

Every figure above assumes a noiseless reference. The model carries no REF
jitter, and an MDLL passes the reference's own jitter to every injected edge
and, through the loop, to the cycles between them, so the lane's budget must
add the reference's jitter within the loop bandwidth to these figures.

Figures of the blocks at every corner (ring, tdc and divsel benches) are in the
README's table. Rows not met (the DAC's span and step, band step, supply shift,
mux skew, the TDC's offset step, the model's agreement) stand in
signoff/pending with their attempts.

## Blocks

| Block | Contents | MOSFETs |
|---|---|---|
| ring_osc | four starved inverters and a starved two-branch injection mux, a starved stage-4 replica for REF, replicas of both mux branches behind the calibration tie, a stage-2 tap, 1:4 mirrors, 6-bit MIM bands on four stages and the replica, mux enables on a pair of equal inverters copied into the replicas | 134 |
| dac6 | base current and 63 binary-weighted LVT units | 91 |
| bias | threshold-referenced LVT bias with supply compensation and a start-up leg | 18 |
| vernier_tdc | start pre-delay with a 5-bit offset bank, eight split-path cells with 4-bit varactor trim, restoring stages on both lines, eight arbiters and a calibration arbiter, nine retiming flops, decoupled control nets; drawn, with line inverters and banks sized for the drawn wiring | 505 |
| div_sel | REF buffer and hold-back, clk_rt from nine TDC-line inverters, clk_ref after it and clk_dac after clk_ref (six loaded stages), TSPC divide-by-8, select window, injection arming, a REF window for STOP in the step calibration, matched START and STOP gates | 320 |
| code_reg | the dac and band words in twelve kit flops (sky130_fd_sc_hd__dfxtp_1) beside dac6, clocked by clk_dac | 288 |
| outbuf | two-inverter non-inverting buffer into 50 fF | 4 |
| mdll_ctrl | sequencer, band search, step and offset calibration, integral filter, lock and loss of lock, track, loss of reference, register block (RTL) | 626 flops, 204 of them clocked in lock and track (logic flow) |

The levels above the blocks are spice/mdll_core.spice (the analog core) and
the loop bench's deck, which adds the logic in d_cosim behind kit standard cells.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| ref | in | 1 | lane reference, 78.125 or 62.5 MHz, driven from 50 ohm |
| clk | out | 1 | output clock, 625 or 500 MHz, into up to 50 fF |
| rst_n | in | 1 | asynchronous reset, low active; release starts a cold start |
| rate_sel | in | 1 | 0 for 78.125 MHz (625 MHz out), 1 for 62.5 MHz (500 MHz out) |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register port, written on clk_ref |
| reg_rdata | out | 8 | register read data |
| locked | out | 1 | 32 frames in a row within one LSB |
| cal_fail | out | 1 | a TDC cell's step cannot be trimmed into 10 to 25 ps |
| ref_lost | out | 1 | the reference has stopped or stuck |
| vdd, vss | supply | | 1.8 V analog supply and ground |
| vdd_dig | supply | | 1.8 V supply of the logic and its boundary cells |

## Registers

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x0 | CTRL | write | bit 0 preset entry, 1 cold start, 2 relock, 3 stop, 4 clear the event bits |
| 0x1 | BAND | read/write | preset band, and band search's result |
| 0x2 | DAC | read/write | preset DAC code |
| 0x3 | KI | read/write | filter gain in sixteenths (1 to 8, reset 3) |
| 0x4 to 0x7 | TRIM01 to TRIM67 | read/write | trims of two TDC cells each, and the calibration's result |
| 0x8 | OFS | read/write | TDC offset code (reset 16), and the calibration's result |
| 0x9 | CONFIG | read/write | bit 0 auto-relock, bit 1 recalibrate on relock |
| 0xA | STEP | read | one band step in DAC codes, as tracking applies it |
| 0xB | BANDNOW | read | band on the output |
| 0xC | STATUS | read | locked, cal_fail, ref_lost, lock lost, REF lost, state |
| 0xD | DACNOW | read | DAC code on the output |
| 0xE | FRAC | read | fraction of the filter's accumulator in sixteenths |

The bit fields, the sequence and the controller's own ports are in
doc/registers.md. The reset values of BAND, DAC, KI, TRIM and OFS are
parameters of mdll_ctrl, so an integrator can strap a lane's presets and enter
lock with one write to CTRL.

## Loop

The filter adds Ki times the TDC code (-4 to +4) to a 6.4-bit accumulator every
frame, and the DAC takes the accumulator's integer part, held within 0 to 63.
The TDC word is captured on clk_ref by a bare register for the lock detector,
the calibration and band tracking, and the filter's one-hot select is decoded
from it by one gate ahead of a register of its own. The nine possible
accumulators after a code of -4 to +4 are formed over the previous frame and
held in registers, and within the frame the captured select picks one, so a
code lands in the DAC in the same frame as the REF edge that made it
(doc/notes/logic-capture-register.md).

The logic's dac and band outputs are taken at the DAC by twelve kit flops
(code_reg) clocked by clk_dac, a tap of div_sel's clk_ref chain, so that the
select's glitches end at the flops' D pins. The logic's timing pairs each
Liberty corner with the tap at its own analog corner: its slow-corner path to
the D pins (3.67 ns from clk_ref, logic flow) is timed against a tap of at
least 4.3 ns at ss_hot, and its fast-corner path against 1.9 ns at ff_cold.
The tap measures 4.41 ns at ss_hot and 2.72 ns at ff_cold (divsel bench,
schematic), and the new DAC word reaches dac6 6.5 to 11.7 ns (8.5 ns at tt) after REF over
the corners. The model takes that arrival from its own block runs at each
corner (doc/model.md).

clk_rt comes from a chain of inverters of the TDC line's own size, so it
follows the TDC's last arbiter input over the corners with 0.27 to 0.48 ns to
spare (loop bench tied runs, extracted TDC). clk_ref follows clk_rt by 1.3 to
3.2 ns over the corners (divsel bench, schematic), and the retiming flops'
clock-to-q is 0.25 to 0.42 ns (tdc bench, extracted TDC).

## Power, jitter and area

- Power: 2.908 mW for every analog block at 625 MHz, tt (trimmed loop run,
  extracted TDC of commit 5f95f46), 2.550 mW at ss_hot and 3.426 mW at
  ff_cold. The logic takes 1.90 mW at 78.125 MHz (logic flow, typical Liberty,
  activity from the logic bench's preset-entry case), so the IP takes about
  4.8 mW at tt against the 6 mW goal. doc/budget.md splits the analog power by
  block on the schematic before the TDC was drawn (ring with bias and DAC 1.55
  mW, div_sel 0.42 mW, TDC 0.27 mW, output buffer 0.12 mW); the drawn TDC's
  wider lines and the retimed clk_rt (0.59 mW in div_sel at tt, divsel bench)
  account for most of the rise to 2.9 mW, and that split was not run again.
- Random jitter: 3.0 to 4.1 ps rms over the three corners and both rates
  (model bench, schematic TDC; estimates from simulated sensitivities and
  device noise), split by source in doc/budget.md and doc/phase_noise.png.
- Figure of merit, 10 log10((rj / 1 s)^2 x P / 1 mW): -225.9 dB at 625 MHz and
  -224.6 dB at 500 MHz with the analog power of the model bench's core run
  (model bench at tt, schematic TDC). With the logic's 1.90 mW added to the
  loop's 2.908 mW the 625 MHz figure would be -222.9 dB, which combines runs
  made on different commits.
- Deterministic jitter after trim: 13.76 ps at tt and 7.70 ps at ff_cold
  against 30 ps. At ss_hot the row is missed (116.12 ps) and listed in
  signoff/pending (twin runs of the clean-clone CI run of 30ace9f, extracted
  TDC, other blocks schematic).
- Area, reported only: the drawn TDC is 50,500 um2 (its layout at commit
  6ffa226). The other blocks are not drawn; their device footprints
  (doc/area.py) scaled by the drawn TDC's ratio of layout to device area (10.0)
  give about 29,000 um2, so about 80,000 um2 for the analog blocks, an estimate.
  The logic's placed core is the flow's.
