# Mux skew between refs and ring_in stays above 5 ps at two corners

The ring bench measures the delay from refs' fall to out's rise with sel high and ref_inj toggling, less the delay from ring_in's fall to out's rise in the free-running ring, at code 32 in bands 0 and 63. With refs from a starved replica of stage 4 that carries ring_in's band capacitors and a dummy for every other load on ring_in, the committed ring gives (ring bench, seed 1, schematic):

| Corner | Temp (C) | Band 0 (ps) | Band 63 (ps) |
|---|---|---|---|
| tt | -40 | -4.89 | -3.54 |
| ss_hot | -40 | -6.82 | -4.64 |
| ss_hot | 125 | -1.90 | +2.44 |
| ff_cold | -40 | -2.68 | -0.18 |
| ff_cold | 125 | -1.74 | +5.11 |

The 20 % to 80 % fall times of refs and ring_in agree within 2 % to 5 % (ff_cold, both temperatures). What is left is the shape of the edge: ref_inj is a sharp edge, so the replica's output starts to fall at once, while ring_in starts slowly as n3 rises. The difference moves with temperature and band by about 12 ps in all, so no fixed load on refs brings every corner within 5 ps; the best shift would leave about 6.1 ps.

A res_high_po resistor of 0.35 um by 10 um in front of the replica's gates, to give ref_inj a slow onset like n3's, moved every figure by 4 ps to 10 ps the wrong way (scratch runs of the same measurement: -10.37 and -15.27 ps at ss_hot, -40 C, -3.25 and -2.30 ps at ff_cold, 125 C) and was dropped. A replica of stage 3 ahead of the replica of stage 4 would give refs the same drive as ring_in, but it changes the REF to out delay that div_sel is built around, so it is left to be agreed with div_sel.
