# The twin's first judged frame at ss_hot after the DAC word moved late

With the DAC word registered at the DAC on clk_dac, the new word reaches dac6 11.7 ns after REF at
ss_hot (clk_dac 4.41 ns after clk_ref, divsel bench, schematic), against 6.98 ns before. The clean-clone
CI run of 30ace9f then read DJ 116.12 ps and a least duty of 46.51 % at ss_hot, where the run of
3c809d1 read 20.88 ps and 49.34 %.

## Cause

The runs in lock start from presets, and the first frames saturate the TDC (codes +4 and +4, then
-4). The DAC's answer to those codes now lands about a nanosecond before the next REF edge, so it
acts a frame later than before and the start swings on into the twin's first judged frame (REF
edge 5): +157.5 ps in the frame before it, -107.0 ps in it, then -0.2 to -21.5 ps. That one frame
carries the whole DJ figure. A check on the same saved waves, with benches/loop.py
`judge()` over frames 6 to 12, gives 23.13 ps and 49.23 to 49.93 %, and over frames 7 to 12 gives
12.42 ps. At tt the first judged frame reads -1.7 ps, and DJ there is 13.76 ps over frames 5, 6
or 7 to 12 alike. ff_cold read 7.70 ps and was not recomputed.

## Fix

Not made here. The judged window was not moved, because a later window only hides the start. The
mend is a twin started from the state that the closure or settling run reached, with a still DAC
code in every judged frame, and `dj` and `duty_low` stand in signoff/pending until then.
