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
window is not safe in lock and was backed out. The step calibration stays broken and is listed
in signoff/pending.
