# Control lines bounce under the varactors

The offset bank is not monotonic at its most significant bit. At tt (nominal models, trim
codes 8) q_cal's threshold is 30.4 ps at offset code 0, 72.6 ps at code 7, 60.8 ps at code 8,
68.7 ps at code 9 and 107.7 ps at code 15, so the step from code 7 to code 8 is -11.8 ps.

The varactors' source and drain are the control lines themselves. An edge on the line couples
through the inverted channel into the control net faster than its driver can hold it: in one
frame at tt o3_b and t7_3_b dip to -0.6 V and the pin t6_3, driven by a kit inverter, rises to
2.2 V (schematic, trim and offset codes 8, D = 0). The control net follows part of the edge, so
a large bit loads the line by less than its size says, and three small bits with their own
drivers can load it by more than one large bit.

The trim banks share the mechanism, although the trimmed steps came out between 13.2 and
16.3 ps in the samples run.

Every trim and offset control net now has a MIM capacitor to its rail of ten times the varactor
it serves. The ratio is the same for every bit, so whatever part of an edge still reaches a net
scales with the bit, and the banks stay binary. The inverted nets are driven by 0.84/1.68 um
inverters, which restore them within a frame. The offset bank (now five bits) then stepped
between 4.42 and 4.91 ps at every code, and every cell's step rose at every one of the sixteen
trim codes (tdc bench, tt, nominal, schematic). The trim walks were monotonic in all ten
mismatch samples at tt as well.
