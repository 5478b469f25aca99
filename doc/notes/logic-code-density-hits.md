# Too few code-density hits for the trim search

The first step calibration counted one cell at a time, 2^14 frames each, which the plan put at
about 150 hits a bin. In the scratch cocotb cold start at 625 MHz (model's default tt parameters,
which come from schematic runs, plant seed 1) the trims came out as 6 7 9 7 8 8 8 7 against the plant's ideal 8 8 9 8 9 8 9 8.

A Python check on the model's plant (default tt parameters, detunes of 12 to 50 codes in bands 45
to 47, plant seeds from the detune and band) put the worst width error of a cell over 2^14 frames
at 3.1 to 3.7 ps, whether one, two, three or four DAC bits were dithered. The LFSR makes the walk
random, so the spread is that of a count of about 150, near two trim codes.

The plant walks the REF edge over one ring period, not over a frame, so a 15 ps bin collects about
1,200 hits in 2^17 frames. We now count all eight cells at once over each pass of 2^17 frames,
with one 12-bit counter a cell. The same check then gave a worst error of 1.45 ps with the LSB
dither (0.5 ps without it, but that walk repeats at rational detunes). The logic bench's cold
starts (tt parameters, 625 and 500 MHz) now end with every trim within one code of the ideal.
