# Offset bank followed the gate delay across corners

The offset bank first loaded the pre-delay node directly, with the node driven by a cell-sized
inverter. On an isolated copy of that stage (scratch deck, nominal models, schematic) a 1 um by
1 um NMOS varactor held in inversion moved the edge by 8.9 ps at ff_cold, 11.2 ps at tt and
14.3 ps at ss_hot, a ratio of 1.60 between the slow and the fast corner. A binary bank sized to
reach +-60 ps at ff_cold in 31 codes then needs 3.9 ps a code there and 6.2 ps a code at
ss_hot, so no sizing meets both the range and the 5 ps step.

The pre-delay node is now fed through a 3 um res_high_po_0p35 from an inverter of 3.36/6.72 um,
so the resistor sets most of the node's time constant. The same copy then gave 23.8 ps at
ff_cold, 26.8 ps at tt and 28.9 ps at ss_hot for the 1 um square varactor, a ratio of 1.22.
The stop line carries the same driver and resistor, with depleted copies of the bank.

The walk of the bank through the arbiters showed the higher bits 1 to 4 % weaker than their
binary share of bit 0 (tdc bench, tt and ss_hot, nominal, schematic), which made the steps
from code 7 to 8 and from 15 to 16 the smallest. Bits 1 to 4 are widened by 0.8, 2.7, 3.6 and
3.3 % to make up for it.

## Attempt 2: a wider resistor

The 0.35 um resistor's width tolerance is a large share of its width, so we tried the same
resistance in res_high_po_1p41, 16 um long, on both lines (scratch netlist, tdc bench's offset
walk, nominal, schematic). The spread grew: ff_cold reached -64.84 and +59.08 ps and ss_hot
-86.22 and +77.59 ps, a ratio of 1.31 on the positive side against 1.25 with the narrow
resistor, and ss_hot stepped by up to 5.53 ps. The narrow resistor stays.

## Attempt 3: a smaller bank

A bank that still reaches +60 ps at ff_cold needs about 1.25 times that step at ss_hot, so it
can only meet both rows if its steps are uniform to about 0.2 %. We shortened every offset
varactor and its depleted copy from 0.48 to 0.475 um (scratch netlist, tdc bench's offset walk,
nominal, schematic). ff_cold then reached -66.05 and +59.95 ps, just short of +60, and ss_hot
still stepped by up to 5.33 ps. No size meets both, and spice/vernier_tdc.spice is unchanged.

The crossings show where the spread comes from. At ss with low resistors and capacitors (1.71 V,
125 C) the bank reaches +60.41 ps, as at ff_cold, and at ss_hot with high ones it reaches
+75.64 ps (tdc bench, nominal, schematic, doc/crossings.md). The spread therefore follows the
passives' corner and not the transistors, most likely through the poly resistor, the one
passive in the pre-delay path. A next attempt needs an element in that path whose corner
moves the other way.
