# Reference current rose with temperature

With the reference taken from res_xhigh_po into a diode PMOS of 8 um by 1 um, the DAC output current at code 63 rose from 15.6 uA at -40 C to 21.4 uA at 125 C at tt (scratch operating-point run, schematic). The diode's source-gate voltage is about 1.1 V and falls by about 1.3 mV/K, while only about 0.7 V is left across the resistor, and the xhigh_po model has almost no temperature coefficient. The ring at a fixed current also runs about 12 % faster at 125 C than at -40 C, so band 0 moved from 364 MHz to 487 MHz over temperature at tt.

The resistor is now res_high_po, whose positive coefficient (about +9 % from -40 C to 125 C) trims the rise of the current to 27 % over the same range. The rest of the spread is covered by the band range. A bias that cancels the diode's drift would free band range for extraction, and is the next thing to try.

The resistor-referenced bias has since been replaced by the threshold-referenced one described in ring-design.md. Scratch operating-point runs of bias and dac6 into the ring's mirror diode (seed 1, schematic) give iring at code 0 of 108.5, 104.0 and 96.5 uA at tt and -40, 25 and 125 C, so the current now falls by 11 % over temperature where it rose by 27 %. They also showed that the kit's res_xhigh_po model is not flat with temperature: the value in the reference loop fell by about 23 % from -40 C to 125 C at tt.
