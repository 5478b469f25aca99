# Arbiters flipped away from the restored edges' crossing

The cross-check of the first mismatch sample at ss_hot put q7's flip 4.65 ps and q4's 2.54 ps
above the delay at which the two restored edges cross at half supply, while the other seven
arbiters lay between -1.3 and -1.0 ps (tdc bench, ss_hot, sample 1, schematic). The nominal
runs had stayed within 0.8 ps at every corner. A step of 15 ps read from the crossings would
then be about 5 ps narrower at q7 through the arbiter.

The NAND mutex was built of 0.84/0.15 um devices, whose threshold mismatch is a few ps at the
slew of the restored edges at ss_hot. We enlarged the mutex devices to 1.68/0.3 um (four times
the area), the second inverter of a rising tap's restoring stage to 1.26/2.52 um and the
falling tap's inverter to 0.84/3.36 um to drive them. The same sample then gave 2.68 ps at q7
and -1.3 to -1.0 ps elsewhere (tdc bench, ss_hot, sample 1, schematic). The cross-check was
then still centred on the source delay and not on the pin delay, which mismatch in the two kit
buffers moves by about a picosecond, so these figures carry that much uncertainty.
