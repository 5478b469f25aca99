# DAC output followed the supply

In the first version of the new bias, the DAC's base sources were regular PMOS units of 8 um by 1 um, mirrored from a regular diode that a copy of the LVT reference device fed. A scratch operating-point run (tt, 25 C, seed 1, schematic) gave iring of 165.3, 172.4 and 177.5 uA at 1.71, 1.8 and 1.89 V (-4.1 % and +3.0 %), while the reference current itself moved by only 0.3 %. The copy device's drain sat on the diode's gate, which follows the supply, and the short sources saw the whole supply step on their drains.

The diode and the copy were removed. The DAC's sources are now LVT units 2 um long, mirrored from the loop's own LVT diode, and the same run gave 0.6 % over the supply range before the supply compensation described in ring-design.md was added.

## Supply shift at ss_hot, -40 C

The frequency at a fixed code falls more at 1.71 V than it rises at 1.89 V. The committed ring gives a supply shift of 4.75 % at ss_hot, -40 C and 1.41 % at ff_cold, 125 C (ring bench, seed 1, schematic, build/sim/circuits/r4_CORNER). The table below splits it by supply. The compensation is too weak at the cold slow corner and already a little strong at the hot fast one. We made XR2 shorter, which raises the returned current and its slope together. The table comes from runs of the ring bench's own detail session on scratch copies (build/scratch/circuits/detail.py, seed 1, schematic, band 60 at ss_hot and band 29 at ff_cold, code 32, folders sup5_ss40, sup35_ss40, sup35_ff125, sup25_ss40 and sk0_ss40, sk0_ff125 for 8 um, under build/sim/circuits).

| XR2 length (um) | ss_hot -40 C at 1.71 and 1.89 V (%) | ff_cold 125 C at 1.71 and 1.89 V (%) | Frequency at code 32 against 8 um |
|---|---|---|---|
| 8 (attempt 1) | -4.79, +2.69 | -0.46, -1.43 | |
| 5 (attempt 2) | -4.19, +2.09 | not run | -0.9 % at ss_hot -40 C |
| 3.5 (attempt 3) | -3.75, +1.63 | +0.41, -2.43 | -1.6 % at ss_hot -40 C, -3.8 % at ff_cold 125 C |
| 2.5 | -3.38, +1.22 | not run | -2.1 % at ss_hot -40 C |

Attempt 3 meets the 4 % row at both corners, but it takes the most current at the fast corner, where the resistor is low. There the ring became more starved. The DAC span at ff_cold, 125 C rose from 8.57 to 8.90 % and the mux skew at band 63 from 5.54 to 6.35 ps. It was not taken into spice/, because it moves two other rows the wrong way and a change of the bias needs the ring and divsel benches at every corner, which did not fit before the deadline. A slope that does not also change the current at 1.8 V would need a reference for the supply branch that is flatter over process than a PMOS diode and a poly resistor.
