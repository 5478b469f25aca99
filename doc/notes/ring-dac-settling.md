# DAC steps settled slowly through 1:16 mirrors

With the new ports, the 1:16 mirror diodes (NMOS 2 um, its copy 2 um and PMOS 4 um, all 0.5 um long) drove nine starving gates of each type, the replicas' included. The first ring bench run with them (tt, seed 1, schematic) measured a time constant of 21.6 ns for an 8-code DAC step at -40 C. At 125 C the period had not come within 1/e of its final value 30 cycles after the step, so the bench failed.

The diodes are now 1:4 to every starving device (NMOS diode 8 um, its copy into the PMOS diode 8 um, PMOS diode 16 um), and iring carries four times the current for the same ring.

The figure then read 5.3 ns at ss_hot, 125 C (ring bench, seed 1, schematic), although the mirror gates had settled within about ten periods. The ring's period drifts slowly on its own after start-up, about 0.15 ps a cycle there, while the floating plates of the switched-off band capacitors charge through their switches' leakage, and that drift was read as a slow tail of the step. The bench now fits the drift over the 20 periods before the step and takes it out of those after it. The same run then gives 1.4 ns at -40 C and 2.5 ns at 125 C.
