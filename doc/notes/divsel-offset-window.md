# div_sel bench: offset taken from a frame that ran into the tie

The bench finds the ring's would-be edge in a locked frame from the frame's free cycles, as the mean delay from a fall of ring_in to the next rise of ring_out over the ring_in falls from 1 ns to 0.8 of a frame after the injected edge. The third 625 MHz frame starts 8 ns before injection stops and cal_tie rises, so its window ran into the tie. With cal_tie high the stop selector takes its replica's input off ring_in, and ring_in to ring_out fell from 217 ps to 190 ps (tt, build/sim/circuits/d1_tt, schematic). That frame's estimate was then 9 ps short.

The bench takes the frame nearest coincidence. At ss_hot that was the third frame, and offset_at_out read +5.18 ps, where the second frame gave -2.4 ps (build/sim/circuits/d4_ss_hot, schematic). The window now ends 0.2 ns before the plan next changes inj_en, cal_tie, the codes or REF, and at least three free cycles are required. From the same waveforms, offset_at_out is -0.93, -2.18 and -1.34 ps at tt, ss_hot and ff_cold.
