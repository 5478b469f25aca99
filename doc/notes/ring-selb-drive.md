# The mux's inverted enable lags sel

The mux's inverted enable selb comes from a 1/0.5 um inverter inside ring_osc that drives 24 um of enable gates (branch a's NMOS enable and branch b's PMOS enable). It lags sel by 140 to 175 ps. At band 63 selb therefore turns branch a on only 57 ps (tt), 67 ps (ss_hot) and 26 ps (ff_cold) before ring_in's next edge after the injected edge, although sel itself falls 1.6 to 1.7 stage delays early (divsel bench, schematic, `selb_margin_ps` and `sel_margin_stages`).

We sized the inverter at 4/2 um. In the divsel bench at tt the selb margin rose to 140 ps, but the offset at out moved from -3.7 to -9.5 ps, and in the ring bench at tt the mux skew moved from 4.95 to 11.7 ps at -40 C and from 2.7 to 6.5 ps at 125 C (schematic). The refs replica and the branch replicas had been balanced against the slow selb, so a faster selb changes the injected edge's delay through branch b without changing the replicas'. The change was reverted. The stronger inverter has to come together with a new balance of the replicas, at every corner.
