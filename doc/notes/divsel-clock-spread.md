# div_sel: clock delays over the corners

clk_ref's delay after clk_rt must be at least 1.2 ns at every corner. The three long-channel
inverters of the first version gave 1.27 ns at tt but 0.83 ns at ff_cold and 1.95 ns at ss_hot
(scratch deck of div_sel alone, schematic, REF from a kit buffer). We tried a poly resistor and a
MIM capacitor instead, expecting less spread, but 12 um of res_xhigh_po with a 3.2 um MIM gave
1.14 ns at ff_cold and 2.49 ns at ss_hot, the same 2.2 to 1. In the bench's divider deck the
operating point then needed gmin stepping, during which ngspice reported "out of range for ^" in
the resistor's body expression, and the bench rejects any run that prints an error.

The chain is again three long-channel inverters, now with 3.2 um MIM loads: 1.36 ns at ff_cold and
2.11 ns at tt in the same scratch deck. The ratio is kept, and ss_hot simply runs long.

clk_rt used to follow REF by a fixed chain. START now comes from the mux-branch replica, about
1 ns after REF at tt, so clk_rt at 1.5 ns after REF would have left the TDC 0.5 ns to decide,
against the 0.94 ns that its last arbiter needs at ss_hot. clk_rt is now timed from start through
three long-channel stages (1.01 ns at tt in the divsel bench, schematic), and stop carries an equal
dummy of the first stage.

Since commit 2f515f0, clk_rt comes from nine inverters of the TDC line's size, 1.57 ns after start at tt, 2.04 ns at ss_hot and 1.26 ns at ff_cold (loop bench tied runs, extracted TDC), and div_sel takes 0.59 mW at tt (doc/notes/divsel-retime-extracted-tdc.md). The clk_rt figures above are from before that change.
