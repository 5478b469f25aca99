# DAC output followed the supply

In the first version of the new bias, the DAC's base sources were regular PMOS units of 8 um by 1 um, mirrored from a regular diode that a copy of the LVT reference device fed. A scratch operating-point run (tt, 25 C, seed 1, schematic) gave iring of 165.3, 172.4 and 177.5 uA at 1.71, 1.8 and 1.89 V (-4.1 % and +3.0 %), while the reference current itself moved by only 0.3 %. The copy device's drain sat on the diode's gate, which follows the supply, and the short sources saw the whole supply step on their drains.

The diode and the copy were removed. The DAC's sources are now LVT units 2 um long, mirrored from the loop's own LVT diode, and the same run gave 0.6 % over the supply range before the supply compensation described in ring-design.md was added.
