# Gemline MDLL datasheet

Gemline multiplies a lane reference by eight in a current-starved ring whose
every eighth rising edge is replaced by the reference edge. A split-path Vernier
TDC reads the error of each eight-cycle frame, and an integral filter at the
reference rate trims the ring's starving current through a 6-bit DAC. Bands of
switched MIM capacitors set the coarse frequency.

Every figure below says where it comes from. "Schematic" means a transistor run
of the hand-written netlists with junction areas and estimated wire loads; no
block has been laid out or extracted yet, and the phase-domain model does not
exist yet, so no figure here comes from either.

## Operating modes

| Mode | Reference | Output | Ring period | Frame |
|---|---|---|---|---|
| 1.25 Gb/s | 78.125 MHz | 625 MHz | 1.600 ns | 12.8 ns |
| 1.0 Gb/s | 62.5 MHz | 500 MHz | 2.000 ns | 16.0 ns |

## Results

The sign-off table of the latest CI run is in the README. The loop figures
below come from the loop bench at tt in the clean-clone run of `.ci/run` on
2026-12-21 (schematic, every block in transistors, the logic in d_cosim), with
the band, trims and offset code chosen by the bench at that corner. The bench
makes three transistor runs: the closure run enters by preset and is judged for
lock, and the trimmed and untrimmed runs start at the free-running lock code
and measure jitter and duty at a 7.17 ps step.

| Figure | Value | Limit | Run |
|---|---|---|---|
| band, free-running lock code | band 46, code 33 (603.0 to 645.2 MHz over the DAC) | | band choice |
| trim codes, cells 0 to 7 | 8 8 9 8 9 8 9 8 | | TDC bench's search |
| tied skew at the TDC's pins, offset code | -0.27 ps, code 18 | | tied run |
| TDC window for codes -1 to +1 | -21.7 to 25.4 ps | | TDC thresholds |
| locked (flag at every clk_ref edge, DAC within a code, frame errors in the window) | 1 | 1 | closure run, frames 51 to 61 |
| lock code against the free-running lock code | 31 against 33 | | closure run |
| frame error at the TDC's pins, judged frames | -3.7 to -2.2 ps | inside the window | closure run |
| deterministic jitter, peak-to-peak, trimmed | 19.4 ps | 30 ps | trimmed run, frames 13 to 23 |
| the same, untrimmed | 29.8 ps | printed | untrimmed run |
| injected cycle against the mean of the others | -22.0 ps | | trimmed run |
| duty cycle, least and greatest | 50.19 %, 50.65 % | 47 to 53 % | trimmed run |
| power of the analog blocks at 625 MHz | 2.35 mW | 6 mW | trimmed run |

The cycle that ends at the injected edge is about 18 ps shorter than REF's
period over 8, and the seven free cycles are about 2.6 ps longer on average.
The TDC's zero therefore still sits some picoseconds from the injection point;
the divider bench puts the offset that the tie leaves at -3.7 ps at tt, and
the mux skew (4.95 ps at tt, -40 C) adds to it. The DAC moves the period by
about 2 ps a code at tt, more than the planned 1.5 ps, so the loop hunts between
two codes for a while before it holds one (lock transient, doc/lock_transient.png,
from the closure run above).

Figures of the blocks at every corner (ring, tdc and divsel benches) are in the
README's table.

## Blocks

| Block | Contents | MOSFETs |
|---|---|---|
| ring_osc | four starved inverters and a starved two-branch injection mux, a starved stage-4 replica for REF, replicas of both mux branches behind the calibration tie, a stage-2 tap, 1:4 mirrors, 6-bit MIM bands on four stages and the replica | 112 |
| dac6 | base current and 63 binary-weighted LVT units | 91 |
| bias | threshold-referenced LVT bias with supply compensation and a start-up leg | 18 |
| vernier_tdc | start pre-delay with a 5-bit offset bank, eight split-path cells with 4-bit varactor trim, restoring stages on both lines, eight arbiters and a calibration arbiter, nine retiming flops, decoupled control nets | 505 |
| div_sel | REF buffer and hold-back, clk_rt and clk_ref, TSPC divide-by-8, select window, injection arming, matched START and STOP gates | 213 |
| outbuf | two-inverter non-inverting buffer into 50 fF | 4 |
| mdll_ctrl | integral filter, lock detector, register port and preset entry (RTL) | logic |

The levels above the blocks are spice/mdll_core.spice (the analog core) and
the loop bench's deck, which adds the logic in d_cosim behind kit standard cells.

## Registers

Writes are taken on clk_ref. Unlisted addresses read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | W | [0] preset entry: load band, DAC, trim and ofs, arm injection and start the filter | 0x00 |
| 0x1 | BAND | RW | [5:0] band preset | 32 |
| 0x2 | DAC | RW | [5:0] DAC preset | 32 |
| 0x3 | KI | RW | [3:0] Ki in sixteenths, 1 to 8 | 4 |
| 0x4 to 0x7 | TRIM01 to TRIM67 | RW | two cells a register, the lower cell in [3:0] | 0x88 |
| 0x8 | OFS | RW | [4:0] TDC offset preset | 16 |
| 0xC | STATUS | R | [0] locked, [1] cal_fail, [2] ref_lost, [7:6] state | 0 |
| 0xD | DAC_NOW | R | [5:0] DAC code in use | 32 |
| 0xE | FRAC | R | [3:0] accumulator fraction | 8 |

The reset values of BAND, DAC, KI, TRIM and OFS are parameters of mdll_ctrl
(the values above are the defaults), so an integrator can strap a lane's presets
and enter lock with one write to CTRL. Band search, step and offset
calibration, loss of lock and loss of reference are not built yet. Until they are, cal_tie, cal_fail and ref_lost stay low and
the loop is entered by preset.

## Loop

The filter adds Ki times the TDC code (-4 to +4) to a 6.4-bit accumulator every
clk_ref edge, and the DAC takes the accumulator's integer part, held within 0
to 63. clk_rt retimes the TDC 1.6 to 3.2 ns after REF and clk_ref clocks the
logic 1.3 to 3.2 ns later over the corners (divsel bench in the same CI run), so
a new code lands in the same frame.

## Power, jitter and area

- Power: 2.35 mW for every analog block at 625 MHz, tt (trimmed loop run,
  schematic). The ring with its DAC and bias draws 1.45 to 1.52 mW at tt in the
  ring bench, div_sel 0.43 mW and outbuf 0.14 mW in the divider bench. The
  logic's power needs its flow, which is not built yet.
- Random jitter: not estimated yet. The phase-domain model, which is to carry
  the estimate from .noise and simulated sensitivities, is not built yet.
- Deterministic jitter: 19.4 ps at tt after trim (trimmed loop run, schematic),
  against 30 ps. No figure at ss_hot and ff_cold yet.
- Area: no block is laid out yet, so no area is given.
