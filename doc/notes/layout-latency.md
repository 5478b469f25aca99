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
bench, nominal, extracted TDC, commit bb3a3f9), and our transient puts the stop line's last
restored edge 1.396 ns after the start pin at trim code 8, against 0.998 ns for the
schematic. Most of what remains is the wire that any placement of a 14 um cell needs, plus
the coupling of each gate to its own contacts, so we see no layout that recovers 0.25 ns.
The margin has to come from the circuit (stronger line inverters) or from a later clk_rt.
