# The TDC word captured on clk_ref

The TDC's retiming flop launches tdc_q and tdc_cal on clk_rt, which leads clk_ref at the block's
pin by as little as 1.2 ns. The look-ahead filter still decoded the word and selected the next
accumulator between those two edges, and missed setup by 1.76 ns at the slow Liberty corner and
0.26 ns at the fast one (doc/notes/flow-tdc-code-path.md).

## Design

tdc_q and tdc_cal now go into registers on clk_ref and into nothing else. word_held in mdll_ctrl
takes the whole word for the lock detector, tracking and the calibration. pick_held takes the
filter's one-hot select, decoded from tdc_q by one gate a bit (tdc_pick) ahead of the register, so
that the DAC word's path starts at a flop that drives only the select. The filter keeps nine sums in registers, the accumulator after a code of -4 to +4, each
saturated. They are formed from the present accumulator during the frame and taken at the next
clk_ref edge, together with the TDC word. Within the frame the captured word's pick selects one of
the nine, and that sum is the accumulator of the frame. Its upper six bits drive dac.

- A load (preset entry, lock entry), a band step's shift and a held accumulator do not depend on
  the code, so all nine sums take the same value and the select passes it on whatever the word.
  They reach dac on the same edge as before, with the band word.
- The sums keep their four fractional bits too. FRAC reads the fraction of the frame's accumulator
  through the register port's 4 ns budget, which a sum formed after the select would not meet, so
  the nine whole sums (90 flops) replace the accumulator register instead of 54 flops of DAC bits
  beside it.
- The path to dac is a pick_held flop, a 9-way AND-OR of registered bits and the output mux. The
  full sums are formed over a whole frame, from the selected accumulator through one adder each.
- pick_held has no reset. Until the loop runs all nine sums hold the same value, so any select
  passes it on, and the first clk_ref edge fills the register. The logic bench holds reset over
  two clk_ref edges, so its outputs are never unknown after reset.
- The output mux (the loop's DAC code against the engines') is steered by three flops of its own,
  loop_held, idle_held and cal_held, registered from the sequencer's next state and reset to zero.
  The state register itself resets to band search through a set flop, and its gated readers,
  whose clocks come later since the tree is no longer balanced, got a 1.1 ns hold buffer at its
  output in flow5 that lay on the DAC path too (doc/notes/flow-dac-tap.md).
- The sums are held less the reset value (32 and half an LSB) bit by bit, and word_held resets to
  zero, so that every flop on the DAC path has a plain reset. A kit flop with a set input
  (dfstp) took 1.34 ns from its clock to Q at the slow corner, against 0.81 ns for dfrtp.
- word_held's reset value changed from 0x00F to zero. Nothing reads it before the first clk_ref
  edge after reset: the filter's sums are all equal then, and lock, track and calibration are idle.
- The engines' DAC codes also leave flops through one gate. band_search registers two flags
  beside job (DAC 16, DAC 48), and tdc_cal a flag that is set and cleared with the phases of the
  step calibration, which sets the code and gates the dither.

Today's dac after clk_ref edge k was acc after edge k. The new dac in frame k is the sum that the
word captured at edge k selects, which is the same value. Only its arrival inside the frame moved.
The loop bench's trace prints the code decoded from the TDC word at the wrapper's pins and dac
before each edge takes effect, as before.

## Equivalence with the RTL of 67b31f5

tests/logic/equivalence.py builds the RTL of a commit with its modules renamed beside today's
RTL and runs tests/logic/equivalence.sv in Icarus. The bench drives both with one seeded random
stimulus and compares every output, after each clk_ref and div_clk edge and in the middle of each
frame, where it also reads all 16 register addresses. It compares the filter's DAC code and the
held code inside the two builds as well.

The stimulus mixes host commands and register writes with long quiet spells, TDC words of six kinds
(any code, within one LSB, a steady sign either way, any word with bubbles, code 0, and during step
calibration a code-density spread that the calibration can pass), div_clk periods from 6 to 32 ns,
resets, rate changes and stops of REF. Each line below is one run, with CAL_FRAMES_LOG2 given.

| Seed | RTL | Frames | CAL_FRAMES_LOG2 | Checks | Mismatches | Frames locked | Frames in track | Band steps | Band searches | Calibrations passed |
|---|---|---|---|---|---|---|---|---|---|---|
| 11 | 8dcdab3 | 1,500,000 | 12 | 28,458,880 | 0 | 25,648 | 75,028 | 410 | 72 | 1 |
| 12 | 8dcdab3 | 1,500,000 | 12 | 28,465,255 | 0 | 22,906 | 55,476 | 352 | 72 | 3 |
| 21 | 9916755 | 1,500,000 | 12 | 28,465,466 | 0 | 20,836 | 67,579 | 312 | 68 | 5 |
| 22 | 9916755 | 1,500,000 | 12 | 28,455,613 | 0 | 34,719 | 95,963 | 481 | 65 | 2 |
| 31 | ee62276 | 1,500,000 | 12 | 28,454,578 | 0 | 14,763 | 33,225 | 175 | 69 | 3 |
| 32 | ee62276 | 1,500,000 | 12 | 28,462,101 | 0 | 17,807 | 43,883 | 305 | 70 | 2 |
| 51 | 8daf9dd | 1,500,000 | 12 | 28,465,925 | 0 | 15,503 | 50,525 | 309 | 69 | 3 |
| 52 | 8daf9dd | 1,500,000 | 12 | 28,454,829 | 0 | 19,078 | 50,673 | 302 | 67 | 3 |

Each run took about 250 CPU-s. The RTL of 8daf9dd is the committed RTL. The held code is compared
from the first clk_ref edge after each reset, since its reset value changed. With the filter's
held case broken on purpose (all sums taking the next sum instead of the present accumulator) the
bench counted 174,421 mismatches in 20,000 frames, so it sees a wrong sum.

The logic bench passed all 19 cases, with no unknown output after reset, at 8daf9dd's RTL
(`signoff sim signoff/gemline.toml logic --corner tt --out build/sim/logic3`, 182 CPU-s), and the
planted fault tests/faults/filter_sign.patch still applies and fails preset_entry on a patched copy
(tests/test_logic.py).
