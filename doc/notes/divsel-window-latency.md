# div_sel: sel too late at the top band

With the window taken through the pn flop, sel rose through IB1, IB2, the flop, a NOR gate, the
seln stack and the sel stage. In the divsel bench at tt (schematic, the first committed ring_osc
of the new interface) that took 478 ps at band 63, DAC 32, where the ring runs at 1.1 GHz. ring_in
had already fallen again, so REF's edge reached a mux whose branch a was still enabled, and the
rise of sel, not REF, placed the injected edge.

seln now settles from the eighth-cycle decode (s7) before ring_in rises, and the sel stage's rise
device is gated by rckn, one inverter after ring_in. The stage also holds sel through the ring's
own low half by a device on ckh. A rerun of the bench's band-63 deck at tt (schematic) gave 264 ps
from the rise of ring_in to sel, and sel 143 to 197 ps ahead of the fall of refs. pn is still the
flop that opens the STOP window and starts the timeout.
