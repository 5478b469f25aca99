# Loss of reference raised during band search

The model bench's cold start at ss_hot, 625 MHz (schematic parameters) never left band search: the
search was restarted every few hundred frames. At band 32 the ring ran at 384 MHz, so div_clk ran at
0.61 of the reference rate, and the single REF toggle that the loss-of-reference monitor sampled in
the div_clk domain aliased. It stood for two div_clk edges in a row, which the monitor reads as a
stopped reference, so injection and the sequence were reset.

The REF side now counts its edges modulo 8 in Gray code, and the monitor compares the synchronised
counts. While REF runs, two samples in a row can be equal only when div_clk runs above twice the
reference rate, which the ring never reaches. The detection time is unchanged. The logic bench's case
slow_ring_search (the ring at 0.61 of the rate from band 32) fails on the old monitor and passes on
the new one, and the cold start at ss_hot now locks at band 58, DAC 29.
