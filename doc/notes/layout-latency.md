# Extracted TDC too slow for the retiming edge

The tdc bench checks that the last restored edge, with every trim bit set, comes at least
0.2 ns before clk_rt, which div_sel places 1.5 ns after the start pin. The schematic without
wire loads takes 0.902 ns at tt and 1.144 ns at ss_hot (tdc bench, nominal, schematic, commit
202d78c), so the layout may add about 0.15 ns at ss_hot. The first extracted layout took
1.46 ns at tt (tdc bench, nominal, extracted TDC, commit 202d78c) and failed the check.

A transient of our own (trim code 8, half-supply crossings, tt) splits the extra delay at
commit 4ed902c: the start line reaches s0 106 ps later than in the schematic, each of the
eight cells takes 69 ps in place of 47 ps, and the restoring stages add 37 ps. A line node
carries about 8.3 fF of wiring against the 1 fF that the schematic once estimated, and a
cell's device loads are about 20 fF.

We made three attempts, each judged by the tdc bench at tt on the extracted TDC:

- Drains joined at the channel end of their diffusions, and the line and first restoring
  inverters drawn with their drain stubs two columns from the gate stub: 1.35 ns.
- Transistors placed against the channel, so that only supply pads reach the rails: 1.255 ns.
- Front ends moved into rows of their own, so the line rows keep a four-level channel, and
  the clocks moved off the channel (commit bb3a3f9): 1.230 ns, nine levels. At ff_cold the
  same layout takes 0.987 ns and passes.

At ss_hot the bench still fails, with no restored edge at arbiter a0 inside its frame (tdc
bench, nominal, extracted TDC, commits bb3a3f9 and 1b65c99), and our transient puts the stop
line's last restored edge 1.396 ns after the start pin at trim code 8, against 0.998 ns for
the schematic. At tt the margin is thin too: one of the ten mismatch samples reads q4
between the rails (commit 4ed902c).

Two later changes were measured with `signoff extract` alone. Short contacts on the
varactors took 0.2 fF off each line node, and moving the calibration tap into the free
columns took 0.5 fF off s0, a gain of about 2 ps. Taking the trim bank off a line node's
gate removes 1.8 fF and the restoring stage 0.8 fF, so about 5.7 fF belongs to the line
inverter's own drain, the next gate and the 14 um track between them. At about 2.7 ps a
femtofarad for each cell, even a denser hand-drawn cell that halved this wiring would win
back under 0.1 ns of the 0.25 ns needed at ss_hot. The margin has to come from the circuit
or from a later clk_rt. As a pointer for the circuit, widening the 32 line inverters of the
extracted netlist (commit bb3a3f9) by 1.5 and by 2 times in our ss_hot transient moves the
stop line's last restored edge from 1.396 ns to 1.177 and 1.075 ns after the start pin. The
steps and the trim bank's reach would shrink with the stage delay, and were not simulated.

Since commit 2f515f0, clk_rt comes from nine inverters of the TDC line's size, 1.57 ns after start at tt, 2.04 ns at ss_hot and 1.26 ns at ff_cold (loop bench tied runs, extracted TDC), and div_sel takes 0.59 mW at tt (doc/notes/divsel-retime-extracted-tdc.md). The clk_rt figures above are from before that change.
