# Bands taken from the ring alone put the lock code on a rail

The first model bench took every band's frequency from ring_osc, dac6 and bias alone, with the
first stages of the divider and output buffer as loads, and fitted the injection offset to the
core's injected frames. At tt that offset came out at -73 ps, against -4 ps for stop minus start
with the edges coincident at out in the divsel bench. At ss_hot it was -105 ps, the ring-alone
table picked band 59 for 625 MHz, and the fitted model locked there at DAC 4. The logic's cold
start around those parameters never reached lock entry at 625 MHz (model bench, ss_hot,
schematic, coldstart_ok 0).

The ring runs faster in the core than alone, and the offset fit had absorbed that as eight
periods of error a frame. The fixed bench later measured the core's free ring at 627.84 MHz
against 625.23 MHz alone at tt (band 46, DAC 38) and 630.93 MHz against 624.97 MHz at ss_hot
(band 58, DAC 43), both model bench runs, schematic. The band choice and the free-running frequencies that the
logic's band search counts were therefore wrong by that much.

The core run's tied frames leave the ring free-running, so the bench now measures the ring's
frequency there and scales every band by the ratio to the ring-alone figure at the same band and
code. The injection offset is then fitted against the core's own free ring, and the band is the
one nearest the target at DAC 32 after scaling, as a band search would pick it.

The first version of that fix read the free ring in the tied frames, and took 685 MHz at band 46,
DAC 38 at tt, where the ring alone runs at 625 MHz. The bench then chose band 40 and failed
because no DAC code reached lock there (model bench, tt, schematic). cal_tie switches the stop
replica's input from ring_in to refs, which takes that replica's gate load off ring_in, so the
ring runs about 9 % faster while the tie is on. The core run now starts with 1.75 frames of free
ring with cal_tie low, then ties for two frames, then injects.
