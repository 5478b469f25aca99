# Arbiters flipped away from the restored edges' crossing

The cross-check of the first mismatch sample at ss_hot put q7's flip 4.65 ps and q4's 2.54 ps
above the delay at which the two restored edges cross at half supply, while the other seven
arbiters lay between -1.3 and -1.0 ps (tdc bench, ss_hot, sample 1, schematic). The nominal
runs had stayed within 1.1 ps at every corner. A step of 15 ps read from the crossings would
then be about 5 ps narrower at q7 through the arbiter.

The NAND mutex was built of 0.84/0.15 um devices, whose threshold mismatch is worth a few ps
at the slew of the restored edges at ss_hot. We enlarged the mutex devices to 1.68/0.3 um (four
times the area), the second inverter of a rising tap's restoring stage to 1.26/2.52 um and the
falling tap's inverter to 0.84/3.36 um to drive them. The cross-check also centred its frames on
the source delay, which mismatch in the two kit buffers moves away from the pin delay by about a
picosecond. It now centres them on the pin delay. With both changes the largest distance in the
first sample is 1.34 ps at tt (q3), 1.78 ps at ss_hot (q5) and 1.55 ps at ff_cold (q1) (tdc
bench, sample 1 at each corner, schematic), with frames that resolve a flip to 0.5 ps within
1 ps of the threshold and to 1.75 ps between 1 and 2.5 ps.
