# div_sel: handover latch set at the window's start

The latch that holds the window shut after the handover was first set by ring_out high and
ring_in low at every cycle and reset while pn was high. That condition holds in the late part of
every cycle, and it ends only when ring_in rises, the same edge that makes pn fall. In the divsel
bench at tt (schematic, first draft of the new ring_osc) the latch's weak pull-up had not
recovered when pn fell, so it set itself at the start of the window and sel never rose again after
the first injected frame.

The set term now includes w, which is high only inside the window after pn has fallen, and the
latch's gates were widened. The same run also showed that the one small inverter on ring_in could
not drive the sel stage, the handover devices, a TSPC clock and the next buffer: rckn fell 241 ps
after ring_in rose. rckn now drives only IB2 and one device each in the sel stage and the handover,
and the lowok flop is clocked from rlow, a third inverter.
