# Logic power in lock and track

The plan budgets 1.4 mW for the logic. The flow bench read 1.93 mW (typical Liberty) with the
activity of the logic bench's preset_entry case, but that case enters lock about nine frames after
reset, while band search's first count is already running. The frequency counter then counts for
about 270 frames, most of the case, so its power was read as if it ran in lock.

## Activity case

The new case lock_and_track (tests/logic/logic_cases.py) stops the sequencer before band search's
first count, writes the presets, enters lock, holds it for 200 frames and then follows a slow
drift of the ring through a band step, about 1,440 frames in all. The flow bench reads power with
its activity. It also prints two figures:

- `flops`, every register of the final layout.
- `flops_clocked_in_lock`, the registers whose clock runs from the first rise of locked to the
  end of the case. A register on a clock port counts, and a register behind a clock gate counts
  when that gate's gated clock toggles in the VCD in that window. The bench follows each
  register's clock pin back through the tree's buffers to its port or gate.

We checked that OpenSTA already stops a gate's activity at its output: a clock buffer behind the
calibration's counter gate and one of the frame counter's flops read no internal power in the
lock_and_track case. The figures below need no annotation of the gated branches.

## Gates added

| Gate | Registers | Enabled by |
|---|---|---|
| regs.write_gate | presets, Ki, CONFIG (55 flops) | a register write, band search's result, the calibration's result |
| setting_gate | trim and ofs (37 flops) | preset entry, the calibration's trim and offset writes |
| counter.window_gate | the frequency counter's clk_ref side (26 flops) | start, busy, done |

band search, both calibration sequences, the calibration's counters and the div_clk counter were
gated already. The div_clk side of the REF monitor runs in lock by design, and the frequency
counter's two synchroniser stages on div_clk stay ungated, because their gate's enable would come
from the clk_ref domain without a synchroniser of its own. Ki and CONFIG are read in lock and
track and only change on a write, so gating them between writes changes nothing that reads them.

## Results

| Run | RTL | Flops | Clocked in lock | power_mw (lock_and_track) |
|---|---|---|---|---|
| before | 67b31f5 | 531 | 230 | 1.721 |
| flow3 | e44b9a9 | 614 | 192 | 2.198 |
| flow4 | c303ca8 | 614 | 192 | 2.189 |
| flow6 | 8daf9dd | 626 | 204 | 1.912 |
| flow7 | c751bf9 | 626 | 204 | 1.909 |

before is the RTL and SDC of 67b31f5 with the flow bench of 8dcdab3 and the case above, through
`signoff sim` from a scratch copy (13.7 CPU-minutes). It repeats the CI run's slacks exactly
(-1.7556 and -0.2641 ns). The others are the runs of doc/notes/flow-dac-tap.md. On flow1's layout
the preset_entry case read 2.63 mW against lock_and_track's 2.02 mW, which shows how much the
counter of the abandoned search had weighed.

The new gates take 118 registers off the clock in lock. With the 80 flops that the filter gained,
the count clocked in lock fell by 38, but power rose by 0.48 mW. The capture
register design holds nine sums of 10 bits (90 flops where the accumulator had 10), and in lock
almost every bit of them changes each frame, with the nine adders behind them. On flow1's layout
the filter's cells alone read 0.36 mW, and the clock tree 0.85 mW of 2.02 mW. The repairs that
close the DAC path and the larger hold margin added buffers: flow2 read 2.155 mW at a hold margin
of 0.15 ns, flow3 2.198 mW at 0.3 ns.

The logic's power is therefore 0.8 mW above the plan's 1.4 mW. Fewer sum bits (the six DAC bits
with the fraction formed after the select) would save about 36 flops but leaves FRAC's read path
over its budget. The clock tree is the largest share and is the next place to look.

## Where the power goes in flow6

flow6 (doc/notes/flow-dac-tap.md) read 1.912 mW, 0.28 mW less than flow4, with the same gates. Its
tree has no delay buffers at the root of clk_ref, its ports have plain buffers in place of delay
cells, and the repair had less to buffer once the DAC path was shorter. It has 12 flops more than
flow4: the filter's select register (9) and the output mux's three state copies, all clocked in
lock. We split its total by instance with report_power on the same activity (typical Liberty):

| Part | Instances | mW |
|---|---|---|
| clock tree buffers | 115 | 0.596 |
| filter sums | 90 | 0.395 |
| other flops | 472 | 0.377 |
| word_held and pick_held | 18 | 0.057 |
| hold buffers | 266 | 0.037 |
| clock gates | 7 | 0.016 |
| other cells | | 0.434 |

The clock tree and the sums remain the largest shares, and the capture copies and the hold
buffers are small. The sums' 90 flops could drop to the 54 DAC bits once FRAC's read no longer
needs the fraction of the frame's accumulator within its 4 ns.
