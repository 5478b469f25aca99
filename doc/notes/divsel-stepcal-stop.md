# STOP during the step calibration

The step calibration holds inj_en and cal_tie low and detunes the DAC by 16 codes. div_sel's
STOP gate then still opened only in the select window of the free-running divider's eighth
cycle, so STOP was the eighth cycle's ring edge, not the edge nearest START. stop - start walked
by 8 T - T_ref a frame over the whole frame instead of over one ring period, and only about one
frame in a hundred fell inside the TDC's range. tdc_cal's thresholds expect eight times as many
hits, so every cell read too narrow, every trim ended at 15 and cal_fail rose at both rates. A
core run in that state at tt (band 46, DAC 16, extracted TDC, other blocks schematic, model bench
scratch run) gave STOP edges 12.96 ns apart and stop - start from -2688 to -907 ps over 12
frames, none inside the range. The model's plant had walked the reading modulo T, so no bench
showed the fault until the plant was made to pass the eighth cycle's edge.

The ste latch and its ring_tap gate now take a REF window while inj_en is low. The window opens
at the first fall of ring_tap after REF, so ste still changes only while stop_raw is low, and
closes at the next rise of ring_in once the passed edge has gone, so one edge passes a frame.
Pass gates give tset and the latch's clear the divider's pn in lock, where ring_tap sees only a
switched-off pass gate more.

Divsel bench runs after the change (schematic, six judged frames at 625 MHz):

| Corner | stepcal_open | stepcal_close | STOP faults | offset_at_out before, after |
|---|---|---|---|---|
| tt | -519.2 ps | 1045 ps | 0 | -0.849, -0.820 ps |
| ss_hot | -853.7 ps | 720 ps | 0 | -2.223, -0.738 ps |
| ff_cold | -316.5 ps | 1256 ps | 0 | -1.115, -1.108 ps |

The lock's other figures moved by less than 0.5 ps. offset_at_out moved by 1.5 ps at ss_hot with
the pass gate's load on ring_tap, within its limit of 5 ps and taken out by the offset
calibration.
