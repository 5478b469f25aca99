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

## Attempts with the enable pair

With the mux's enables on the pair of equal inverters (ring-selb-drive.md) and the replicas loaded like out (ring-replica-balance.md), branch a's PMOS enable is held by the same device as branch b's, where it used to be held by whatever drove sel. This is attempt 4. The ring bench (seed 1, schematic, build/sim/circuits/r4_CORNER) gives:

| Corner | Temp (C) | Band 0 (ps) | Band 63 (ps) |
|---|---|---|---|
| tt | -40 | -2.96 | -1.71 |
| tt | 125 | -0.77 | +3.31 |
| ss_hot | -40 | -3.88 | -2.52 |
| ss_hot | 125 | -0.79 | +2.72 |
| ff_cold | -40 | -1.33 | +0.72 |
| ff_cold | 125 | -1.13 | +5.45 |

Only band 63 at ff_cold, 125 C is outside 5 ps. In attempt 5 we halved the gate dummy on refs (0.84/0.42 um), which should move band 63 most. Runs of the ring bench's own detail session on a scratch copy (build/scratch/circuits/detail.py, seed 1, schematic) gave -1.27 and +5.17 ps at ff_cold, 125 C, and -5.33 and -4.37 ps at ss_hot, -40 C, against -0.97 and +5.54 ps, and -3.95 and -2.49 ps for the committed ring in the same script (folders skA_ff125, skA_ss40, sk0_ff125 and sk0_ss40 under build/sim/circuits). The negative end moved further than the positive one, so the dummy was kept.
