# Threshold-referenced bias rang without a dominant pole

With the LVT mirror in place, a scratch start-up transient (supply ramped from 0 to its corner value in 2 us, tt at 25 C, ss at -40 C and ff at 125 C, seed 1, schematic) never settled: the output current swung between about 0 and 40 uA at a few MHz, and the start-up node toggled with it. A 0.4 pF gate capacitor on the feedback node x slowed the swing but did not stop it.

The loop from x through XMN2 and the resistor to XMN1's gate has a second pole at g, where the two 16 um by 4 um LVT gates sit on the resistor. The capacitor on x must set the crossover well below that pole. XCX (20 um by 10 um, about 2 pF) on x does, and the same start-up transient now settles in under 1 us at every corner tried, with the start-up node below 10 mV.
