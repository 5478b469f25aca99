# The bench's trims were not the chip's

tdc_cal calibrates the steps by code density in four passes. Every cell starts at trim 1000, and
each pass clears its trial bit where the cell's step reads wider than exactly 15 ps and then
sets the next bit down. A cell therefore ends at the widest step at or below 15 ps, code 0 when
no code reaches it and code 15 when every code lies below it. The last pass also sets cal_fail
where the step that it reads lies outside 10 to 25 ps.

The tdc bench chose each cell's code nearest 15 ps instead, and handed those trims to the loop
and model benches through trim_search() and calibrate(). Its steps sat on both sides of 15 ps,
while the chip's truncate to about one trim unit below it, so the step rows and every run that
took the bench's trims judged a TDC that the chip never sets up.

## Fix

- The bench replays tdc_cal's passes on its walk of the trim codes (benches/tdc.py
  chip_search()), with the same target, the same strict comparison and the same failure window.
  A cell's step depends on its own trim only, so the walk's frame at each code stands in for the
  code-density pass at that code. A run whose last pass reads a step outside 10 to 25 ps says so
  in its log.
- tests/test_tdc_cal.py runs tdc_cal in Icarus (tests/tdc_cal_bench.sv) on code-density hits made
  from a recorded walk and compares its final trims and fail flag with the replay. The hits of a
  cell over one pass are 2^12 w N / T_ref for a step of w ps and a detuned count N, rounded, which
  keeps every comparison on the side of the step's own at the walk's 0.01 ps resolution. One
  case is the tt walk of the run below (tests/cases/tdc_walk_tt.txt, at 78.125 MHz), the other
  holds steps of exactly 15 ps at codes 8 and 11, 15.01 ps at code 12, cells whose every code
  lies above or below 15 ps, and a last pass that reads 25.01 ps (at 62.5 MHz).

## Results

Trimmed steps with the chip's trims (tdc bench on the extracted TDC, nominal devices and the ten
fixed-seed mismatch samples), against the clean-clone CI run of 3c809d1, which took the codes
nearest 15 ps:

| Corner | Nominal codes, cells 0..7 | Nominal steps (ps) | Samples: smallest, largest step (ps) | CI run of 3c809d1, samples (ps) |
|---|---|---|---|---|
| tt | 8 7 8 7 9 7 8 6 | 12.97 to 15.58 | 12.44, 15.88 | 13.61 to 16.24 |
| ss_hot | 6 5 6 5 7 5 6 5 | 12.43 to 15.57 | 11.78, 15.13 | 13.37 to 16.81 |
| ff_cold | 10 9 10 10 11 10 11 8 | 13.39 to 15.26 | 13.07, 16.41 | 13.84 to 17.19 |

The runs are `signoff sim signoff/gemline.toml tdc` at each corner: tt in build/sim/tdc
(commit 4ec2972, and the nominal run again at 5a1b268 with the same figures), ss_hot's samples
in build/sim/tdc_ss_first (4ec2972) and its nominal run in build/sim/tdc_ss (5a1b268), and
ff_cold in build/sim/tdc_ff (5a1b268). Every run met tdc_step_min (at least 10 ps),
tdc_step_max (at most 25 ps), tdc_levels and the trim rows. No run's last pass read a step
outside 10 to 25 ps. The TDC's own configuration, signoff/vernier_tdc.toml, at tt
(build/sim/tdc_drawn, commit 9460522) gave the same 12.97 to 15.58 ps and nine levels.

The smallest step fell by 1.2 to 1.6 ps at tt and ss_hot and by 0.8 ps at ff_cold, and the
largest by 0.4 to 1.7 ps. A trimmed step can still read up to 1.5 ps above 15 ps, because the
walk reads a cell with every other cell at the same code and the trimmed thresholds come from
other frames (ff_cold sample 8, cell 0: 14.9 ps in the walk, 16.41 ps trimmed). In that sample
cell 1 reaches only 14.55 ps at code 15 and ends there.

The loop and model benches take the same trims through trim_search() and calibrate(), so their
figures move with this change and were not run again here.
