# Threshold-referenced bias fell into its resistor state when cold

The first threshold-referenced bias put the LVT device's gate-source voltage across a 0.35 um by 7 um res_xhigh_po, with the loop mirrored by the regular PMOS diode that the DAC copies (four units of 2 um by 1 um). In a scratch operating-point sweep (tt, 1.8 V, seed 1, schematic) the current was set by the loop only from 15 C upwards. At -40 C the feedback node sat at 1.75 to 1.78 V for every size of the LVT device tried (4 um to 32 um wide, 1 um to 4 um long), and the current was the same 7.39 uA in all of them.

The cause was headroom. The regular PMOS diode needs about 1.05 V at -40 C, so XMN2 had too little drain voltage left above the resistor and went into triode. The resistor then hung from the diode, and the circuit was the old (VDD - Vsg)/R reference again.

The loop mirror is now built of LVT PMOS units (2 um by 2 um), and XMN2 is an LVT device as well. The same sweep keeps the feedback node between 1.0 V and 1.5 V at every corner from -40 C to 125 C. The DAC's sources are LVT units mirrored from the same diode.
