# Cold start at ss_hot, 625 MHz, never reached lock entry

Around the parameters that the model bench fitted at ss_hot, the logic's `coldstart()` at 625 MHz
timed out after 560,000 frames with cal_fail low and injection never armed, so coldstart_ok was 0
at ss_hot (model bench, ss_hot, schematic, two runs with the RTL before commit b037de6). The
500 MHz set at ss_hot and both sets at tt and ff_cold locked at the model's lock code.

Moving dac_delay_s from 6.78 to 6.0 ns, so that clk_ref comes before REF's falling edge, changed
nothing. Two more runs, each with one half of the set swapped for the tt default, both locked, but
they ran after the logic's commit b037de6, which replaced the toggle in its loss-of-reference
monitor by a Gray-coded REF count because the toggle aliased. The unchanged ss_hot set then locked
too (model bench, ss_hot, schematic, after b037de6: band 58, DAC 29, coldstart_ok 1). The swaps
therefore isolated nothing, and the failure went with the logic's fix. The model did not change.
