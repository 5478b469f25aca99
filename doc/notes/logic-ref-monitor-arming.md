# REF monitor fired after reset

The first REF monitor flagged a loss four frames after the preset entry in a check of the
co-simulation wrapper (benches/loop_logic.sv in Icarus, div_clk rising with clk_ref, a TDC word
of four ones). ref_lost rose, inj_en fell and the controller went to band search, where the old
RTL stayed in lock. After reset the two synchroniser stages and the previous sample all hold 0,
so the sampled toggle seemed to stand still for the edges that the pipeline took to fill. The
check is now armed by the first change it sees. The same wrapper check then gave outputs equal
to the old RTL's, edge for edge, at seven div_clk phases and three div_clk periods.

The first version also waited for three still samples. In the cocotb bench (the model's default tt
parameters from schematic runs, 625 MHz, plant seed 1) with div_clk rising 1.6 ns after REF, the flags cleared at the fifth div_clk
edge after the first missing REF edge. Two still samples were taken to be enough for a toggle
sampled at up to twice its own rate, which was wrong below the reference rate (see
logic-ref-monitor-alias.md). The flags now clear at the fourth div_clk edge after the first missing clk_ref
edge, with REF stopped low or stuck high and div_clk at 0.5, 5 and 10.5 ns after clk_ref.
