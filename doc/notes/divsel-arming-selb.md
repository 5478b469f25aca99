# div_sel: arming lead lost in the mux's selb inverter

Arming now waits until REF has been low at a fall of ring_in and is still low at the next rise,
and ref_inj is held back behind the REF copy that the arming flop samples. With a 2.6 um MIM on the
first hold-back stage, the divsel bench at ss_hot (schematic, first committed ring_osc of the new
interface) gave sel 162 to 179 ps ahead of the fall of refs at the armings where REF rose just
after the sample, about one stage delay at 625 MHz. The first injected edge still came 40 to 54 ps
later than in lock (951 ps after REF against 897 ps), so arm_early was 1. The mux enables branch
b's PMOS through its own selb inverter, which lags sel by about 175 ps at ss_hot, so that device
was still turning on when refs fell.

The capacitor is now 5.4 um on a side, which puts ref_inj 684 ps after REF at tt and 471 ps at
ff_cold (scratch deck of div_sel alone, schematic). With 4.6 um the divsel bench gave a least
arming lead over refs of 185 ps at tt and 333 ps at ss_hot, but only 138 ps at ff_cold, where the
slow edge of ring_in keeps the arming path long while the hold-back shrinks with the gates. Every
later edge of the REF path moves with the hold-back, and clk_rt, timed from start, follows.

The bench also sweeps the arming sample over a whole ring period now. Before each of the eight
armings REF jumps one eighth of a period further against the phase that the last lock left. With a
fixed REF the ring re-locked at every episode and all eight armings fell on the same phase.
