# Offset capacitors' bottom plates left floating

The first LVS of the drawn TDC found 259 nets against 258, the extra one holding the bottom
plates of the five offset decoupling capacitors. Their vss track lies in the capacitor row
under the retiming row, below the lowest rail, and the vss strap on the left edge started at
that rail, so the track ended short of it.

Both supply straps now run from the bottom of the block to its top, and LVS matches.
