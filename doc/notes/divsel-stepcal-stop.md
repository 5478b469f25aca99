# STOP during the step calibration

The step calibration holds inj_en and cal_tie low and detunes the DAC by 16 codes. div_sel's
STOP gate then still opens only in the select window of the free-running divider's eighth
cycle, so STOP is the eighth cycle's ring edge, not the edge nearest START. stop - start walks
by 8 T - T_ref a frame over the whole frame instead of over one ring period, and only about one
frame in a hundred falls inside the TDC's range. tdc_cal's thresholds expect eight times as many
hits, so every cell reads too narrow, every trim ends at 15 and cal_fail rises at both rates. A
core run in that state at tt (band 46, DAC 16, extracted TDC, other blocks schematic, model bench
scratch run) gave STOP edges 12.96 ns apart and stop - start from -2688 to -907 ps over 12
frames, none inside the range. The model's plant had walked the reading modulo T, so no bench
showed the fault until the plant was made to pass the eighth cycle's edge.

A REF window for ste was tried (branch stepcal-gate, commit 6096d09): with inj_en low, tset and
the ste latch's clear took a window that opened at the first fall of ring_tap after REF and
closed at the next rise of ring_in, through pass gates that gave them pn in lock. The divsel
bench (schematic) read the window from -519 to 1045 ps at tt, -854 to 720 ps at ss_hot and -317
to 1256 ps at ff_cold, with no STOP fault in six frames. The model bench at ss_hot then stopped
on its 625 MHz finder core run, whose first whole injected frame held two STOP edges, so the
window is not safe in lock and was backed out.

Fix (attempt 2): the same REF window drives a latch of its own, cwe, which opens the STOP gate
beside ste and cal_tie; ctset sets it at the first fall of ring_tap after the window opens, and
stop_clear or inj_en high clears it. ste is left wired to pn as in lock and opens the STOP gate
only while inj_en is high, so no pass gate sits in the lock's path and no window can open in an
injected frame. Divsel bench on the schematic: the window from -572 to 992 ps at tt, -844 to 729
ps at ss_hot and -358 to 1214 ps at ff_cold, no STOP fault; start_stop_offset -1.22, -0.31 and
-1.72 ps and offset_at_out -0.25, +1.15 and -1.03 ps, against -1.82, -3.69 and -1.81 ps and
-0.85, -2.22 and -1.12 ps before (clean-clone CI run of 44d36bb). The model's plant reads a free
frame within (free_stop_s, free_stop_s + T], with free_stop_s from the model bench's core run in
the step calibration's state at 625 MHz and, at 500 MHz, its lag from ctset to the passed edge
scaled by the ring period. With that plant the logic bench passed all 19 cases, the four cold
start and calibration cases among them (scratch run of the branch). The model bench
at ss_hot on the same work (extracted TDC, other blocks schematic), where attempt 1 had stopped,
ran its finder and core runs through, read the window opening at -851 ps with the passed edge
518 ps after ctset (free_stop_s -722 ps at 500 MHz), and its cold starts locked at both rates
with trims 6 5 7 6 7 5 6 5 and 6 5 7 5 6 5 7 5 and cal_fail 0.
