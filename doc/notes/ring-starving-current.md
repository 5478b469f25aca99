# Ring ran half-starved at 175 uA

With the 1:4 mirrors, the first DAC gave about 175 uA of iring at tt. The ring bench at tt (seed 1, schematic, run of the commit that introduced the new ports) then showed the ring behaving as a plain inverter ring rather than a starved one:

| Figure | -40 C | 125 C |
|---|---|---|
| DAC span for a 5.6 % current span (%) | 2.92 | 2.11 |
| supply_shift_pct | 8.33 | 6.07 |
| power_mw | 1.80 | 1.94 |

A scratch run with an ideal iring source at band 26 (tt, 25 C, seed 1, schematic) showed why. The frequency went as iring to the power 0.45 between 160 and 190 uA, against 0.73 between 60 and 100 uA, and at a fixed 175 uA it still moved by -5.7 % and +4.5 % over 1.71 to 1.89 V. At that current the minimum-length inverters, not the starving devices, set much of each edge. Widening the starving devices to 64 um and 128 um made it worse (power 0.39, supply -6.2 % and +5.3 %), because their own drop was part of what limited the current. The spread between corners was also large: band 0 at code 0 ran at 834 MHz at ff, -40 C and at 379 MHz at ss, -40 C.

The DAC's base is now four LVT units, about 110 uA at tt, and the band unit grew from 1.45 um to 1.55 um to keep the range. The ring is then starved enough that the spread shrinks: in scratch corner runs (bands 0 and 63 at codes 0 and 63, seed 1, schematic) band 0 at code 0 ran at 485 MHz at ff, -40 C and band 63 at code 63 at 695 MHz at ss, -40 C, with the 1.6 um unit. The figures of the current ring are in ring-design.md.
