# The mux's inverted enable lags sel

The mux's inverted enable selb came from a 1/0.5 um inverter inside ring_osc that drove 24 um of enable gates (branch a's NMOS enable and branch b's PMOS enable). It lagged sel by 140 to 175 ps. At band 63 selb therefore turned branch a on only 57 ps (tt), 67 ps (ss_hot) and 26 ps (ff_cold) before ring_in's next edge after the injected edge, although sel itself fell 1.6 to 1.7 stage delays early (divsel bench, schematic, `selb_margin_ps` and `sel_margin_stages`).

We sized the inverter at 4/2 um. In the divsel bench at tt the selb margin rose to 140 ps, but the offset at out moved from -3.7 to -9.5 ps, and in the ring bench at tt the mux skew moved from 4.95 to 11.7 ps at -40 C and from 2.7 to 6.5 ps at 125 C (schematic). The refs replica and the branch replicas had been balanced against the slow selb, so a faster selb changed the injected edge's delay through branch b without changing the replicas'. The change was reverted.

## Enable drivers as a pair

Out's rising edge kicks the gate of whichever PMOS enable is on, through its gate-drain capacitance, and the kick slows the edge by as much as the holding device lets it. Branch b's PMOS enable hung on selb, held by the small inverter's 0.5 um NMOS, while branch a's hung on sel, held by div_sel's sel stage (3 um) or by the ring bench's kit inverter. The replicas' enables were tied to the rails and saw no kick at all. The weak selb happened to slow branch b by about as much as the other effects in the next note sped it up.

Every enable gate of the mux now hangs on one of two equal 4/2 um inverters in series, selb from sel and sel_buf from selb, and sel_buf carries a dummy gate for the second inverter's input. Branch a's PMOS enable and branch b's NMOS enable take sel_buf, the other two take selb. Both replicas carry their own copy of the pair with its input tied to the rail that selects their branch, and their dummy enables hang on the copy as the other branch's enables hang on the mux's pair. The balance of the replicas against the mux is in ring-replica-balance.md.

divsel bench, schematic, commit fec14fa (build/sim/circuits/d5_CORNER):

| Corner | selb_margin_ps | Stage delay at band 63 (ps) | selb_margin_stages | sel_margin_stages |
|---|---|---|---|---|
| tt | 144.8 | 113 | 1.29 | 1.83 |
| ss_hot | 168.3 | 139 | 1.21 | 1.73 |
| ff_cold | 115.7 | 86 | 1.34 | 1.91 |

The stage delays are those of the same runs' band-63 frames at DAC 32. With a margin above one stage delay at every corner, selb_margin_stages can gate.
