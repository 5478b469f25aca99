# Band step just above 3 % at ss_hot, 125 C

The largest band step is the one into band 63, where the band capacitance is smallest, and it is largest at ss_hot, where the MIM units are at their high corner. Three band units were run in the ring bench at ss_hot (seed 1, schematic):

| Band unit (um) | Bias resistor length (um) | Step at -40 C (%) | Step at 125 C (%) | fmax at -40 C (MHz) | Mux skew at -40 C (ps) |
|---|---|---|---|---|---|
| 1.6 | 2.5 | 3.16 | 3.31 | 707.2 | 5.04 |
| 1.55 | 2.6 | 3.04 | 3.19 | 698.4 | 6.82 |
| 1.5 | 2.7 | 2.85 | 3.05 | 682.5 | 7.40 |

The first row had a smaller DAC span and the earlier bench loads. With the 1.5 um unit, the range at ff_cold shrinks, so iring had to fall by about 4 % to keep fmin at ff_cold, -40 C below 500 MHz (485.4 MHz in a scratch run of bands 0 and 63 at codes 0 and 63, seed 1, schematic). That cost 16 MHz of the margin above 625 MHz at ss_hot, -40 C and still left the step above 3 % at 125 C, so the 1.55 um unit was kept. A smaller step at that corner needs a larger DAC span there or less spread of the MIM capacitor between corners.
