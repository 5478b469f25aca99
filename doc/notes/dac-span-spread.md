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
