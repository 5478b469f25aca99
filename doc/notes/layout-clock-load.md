# Retiming clocks too heavily loaded

With ck and ckb on adjacent metal1 tracks across the whole retiming row, the extracted clock
nets carried 57 and 60 fF (schematic estimate 3 fF each, 15 fF of it between the two), and
the tdc bench read the level frames with bubbles: levels 4, level_bubbles 4 (tt, nominal,
extracted TDC before commit bb3a3f9). Scaling only the clock capacitors of that netlist to
5 % or to 30 % gave levels 9 and no bubbles at tt, so the clocks alone broke the retiming.

The clocks now run on metal3 beside the two rails of the retiming row, the links that land
there come down on metal4, the drivers stand next to the first flop, and each clocked flop
column keeps its drains two columns from the clock stub. The clocks carry 40 and 42 fF
(commit bb3a3f9), and the tdc bench reads nine levels without bubbles at tt and ff_cold.
