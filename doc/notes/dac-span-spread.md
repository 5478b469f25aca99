# DAC span and ps a code move with the corner

dac6's current span is about 11 % to 13 % at every corner, but the ring's frequency follows iring more closely where it is more starved. The ring bench (seed 1, schematic) gives, at the band nearest 625 MHz:

| Corner | Temp (C) | Span (%) | ps a code, code 0 end | ps a code, code 63 end |
|---|---|---|---|---|
| tt | -40 | 7.62 | 2.07 | 1.66 |
| tt | 125 | 6.69 | 1.83 | 1.47 |
| ss_hot | -40 | 6.06 | 1.68 | 1.35 |
| ss_hot | 125 | 4.87 | 1.30 | 1.06 |
| ff_cold | -40 | 9.03 | 2.47 | 1.95 |
| ff_cold | 125 | 8.52 | 2.39 | 1.84 |

The smallest spans come in the top bands at ss_hot, 125 C, where the band step is also largest (3.19 %), and they set the least band overlap (32 %). With 10 % less current span (LSB unit 0.42 um by 14.5 um, an earlier ss_hot run of the same bench), ss_hot at 125 C gave 4.19 % at band 58 and a least overlap of 21 %, below the 25 % row, and a 0.42 um by 18.5 um unit with the earlier 1.6 um band unit took it below zero. The span was therefore set for the overlap row, and ps a code misses 1.5 ps at the code 0 end at tt, at ss_hot at -40 C and at ff_cold.

## Attempts 2 and 3

Both attempts made every LSB unit longer, which cuts the DAC's current span by the same share at every corner. Figures at the band nearest 625 MHz, schematic, seed 1. The ff_cold and tt rows come from runs of the ring bench's own detail session on scratch copies (build/scratch/circuits/detail.py, folders dac16_ff40 and dac17_ss125 for the 17 um unit, dac20_ff40 and dac20_tt40 for the 20 um unit, under build/sim/circuits), the ss_hot rows of the 20 um unit from the ring bench itself (build/sim/circuits/rdac20_ss_hot):

| LSB unit (um) | Corner | Temp (C) | Span (%) | ps a code, code 0 end | ps a code, code 63 end | Least overlap (%) |
|---|---|---|---|---|---|---|
| 0.42 by 13 (committed) | ff_cold | -40 | 9.05 | 2.49 | 1.96 | 69.1 |
| 0.42 by 13 (committed) | ss_hot | 125 | 4.97 | 1.37 | 1.13 | 31.7 |
| 0.42 by 17 (attempt 2) | ff_cold | -40 | 6.92 | 1.89 | 1.55 | |
| 0.42 by 17 (attempt 2) | ss_hot | 125 | 3.79 | 1.03 | 0.89 | |
| 0.42 by 20 (attempt 3) | ff_cold | -40 | 5.88 | 1.61 | 1.35 | |
| 0.42 by 20 (attempt 3) | tt | -40 | 4.95 | 1.36 | 1.17 | |
| 0.42 by 20 (attempt 3) | ss_hot | -40 | 3.90 | 1.06 | 0.93 | 21.3 |
| 0.42 by 20 (attempt 3) | ss_hot | 125 | 3.16 | 0.84 | 0.73 | -5.0 |

The span at one code setting is 1.8 times larger at ff_cold, -40 C than at ss_hot, 125 C, and 1.14 times larger at -40 C than at 125 C at tt alone. The 5 to 6 % window allows 1.2, so no single DAC gain can meet dac_span at every corner and temperature. A gain low enough for 1.5 ps a code at ff_cold, -40 C leaves the slow hot corner without band overlap (attempt 3, where the top bands' step of 3.21 % exceeds the 3.16 % span). The ring follows iring more closely where the band capacitors dominate the stage delay, and the band nearest 625 MHz is band 22 at ff_cold and band 59 at ss_hot, so the spread comes from the band plan as much as from the devices. Meeting both rows would need a DAC gain that follows the corner, for example a gain register that the logic sets from the DAC gain it measures at band search. The committed DAC keeps the 0.42 by 13 um unit, which holds the band overlap.
