# The route row counts every violation after routing

The route row took the detailed router's DRC count and the antenna checker's net and pin
violations. OpenSTA's check types (pins past their Liberty's max slew, max capacitance and max
fanout) were printed by the bench's timing script but not counted, and the flow skips the repair
after global routing (flow-cpu.md), so a net left too slow or too loaded by routing would not
have shown in the row.

The timing script at each Liberty corner now prints OpenSTA's own counts
(`sta::max_slew_violation_count`, `sta::max_capacitance_violation_count` and
`sta::max_fanout_violation_count`) on the final database with its extracted parasitics, and
`flow.violations` is the sum of the DRC count, the antennas and those six counts. A report
without any of the three lines fails the bench.

On the routed database of the clean-clone CI run of 5180588, read again with
`benches/flow.py --no-flow`, the counts were 0, 0 and 0 at the slow corner and 0, 0 and 0 at
the fast one, beside no DRC violation and no antenna (logic flow). With a max transition of
0.3 ns and a max fanout of 6 set on the design in a scratch session, the same counts read 3,551
and 412, so the counts do see violators.
