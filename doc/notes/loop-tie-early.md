# The tied run ahead of the band choice

The loop bench's preparation ran in three steps at every corner: the band choice (coarse, fine
and ends sweeps) beside the TDC's trim search, then the tied run at the chosen band, lock code
and trims, then the loop runs. At tt the tied run added 1.8 minutes to the bench's critical path
(clean-clone CI run of commit 692466f, schematic).

We ran the tied run three times on that run's netlist at tt (scratch runs, schematic, seed 1):

| Band | DAC | Trims | Tied skew | start after REF | clk_ref after clk_rt |
|---|---|---|---|---|---|
| 46 (chosen) | 28 (lock code) | 8 8 9 8 9 8 9 8 (chosen) | -1.075 ps | 1306.4 ps | 2053.0 ps |
| 45 (coarse guess) | 32 | 8 in every cell | -1.076 ps | 1305.4 ps | 2053.0 ps |
| 47 | 32 | 8 in every cell | -1.083 ps | 1302.5 ps | 2053.0 ps |

The skew at the TDC's pins does not depend on the band, the DAC code or the trims to within
0.01 ps, because both tied edges pass the same replicas and the trims load only the lines behind
the capture stages. The tied run now starts as soon as the coarse sweep gives its guess, at DAC 32
and mid trims, and runs beside the fine sweep and the trim search. The REF path's delays that it
also gives moved by at most 4 ps, which the model and the stand-in divider do not resolve.
