# div_sel: sel ended from ring_tap

The first cut on the new interface ended sel one gate after the first ring_tap rise that
followed the injected edge, with a latch set once ring_tap had fallen inside the window. In the
divsel bench at tt (schematic, with a draft of the new ring_osc, 625 MHz at band 63) sel fell
58 to 97 ps after ring_tap rose, yet ring_in rose only 161 ps after ring_tap, about one stage
delay. The mux's own selb inverter adds another 170 ps, so selb reached branch a 64 to 167 ps
after ring_in had already risen. The two stage delays from out to ring_tap are spent before
div_sel sees anything, and the stages are not equal: the mux stage takes about 290 ps of the
1.6 ns period and stages 1 to 4 about 125 ps each.

We now end sel at the handover. Once ring_out is high after the injected edge and ring_in is
low, both mux branches drive out the same way, so sel can fall at once, one gate after ring_out
rises. A REF edge that comes early still waits for ring_in to fall. A latch (done) then holds
the window shut until the next rise of ring_in. ring_tap is kept for the STOP window, which it
opens half a ring period ahead of the stop_raw edge.
