# Mux-branch replicas balanced against the mux

The TDC reads the start and stop replicas, and the tie calibration removes any fixed difference between the two. What it cannot remove is a difference between the replicas and the mux that appears only in lock. The divsel bench shows that as offset_at_out.

## Loads on the replica outputs

The replicas' dummy loads stood for the output buffer's input on out and nothing else, and their MOS gates had no Miller charge. Out also carries div_sel's ring_out inverter (0.84/1.26 um), while start_raw and stop_raw carry div_sel's NAND2 input (0.84/0.84 um). Each replica output now drives a working copy of the output buffer's first stage (1.2/0.5 um) into a copy of the buffer's second-stage gates, plus a 0.42 um NMOS gate for the part of the ring_out inverter that the NAND2 does not match. The divsel and ring benches put 6 fF of wire on start_raw and stop_raw, as mdll_core does, where they had 4 fF.

## What the first balanced version showed

With the enable pair of ring-selb-drive.md and the loads above, the divsel bench at tt gave offset_at_out = -8.95 ps (build/sim/circuits/d1_tt, schematic). We split it up in a 48 ns copy of the bench's lock deck that saves the inner nodes (scratch folders under build/scratch/circuits, tt, schematic). There the offset is estimated as the mux's branch b delay less its branch a delay, plus the stop replica's delay less the start replica's, since the tie reads within 0.4 ps.

- refs to out in the injected cycle was 212.8 ps, against 216.7 ps from ring_in to out in the free cycles. iring sat 6.5 mV higher and vpb 5 mV lower through the injected edge than through a free edge, because REF's replica, the start replica and branch a's idle input all switch in that cycle. So branch b is about 4 ps fast.
- The stop replica was 4.4 ps faster on ring_in's edge than the start replica on refs'. About 3 ps of that is the selector's RC acting on two edges of different shape. About 1.7 ps is the replica's inner node between input and enable, which decays to 0.54 V behind the start replica's input (high for half a frame) and only to 0.70 V behind the stop replica's (high for half a ring period).

## Attempts

1. refs from replicas of stages 2, 3 and 4, with n3's band capacitors on the stage 3 replica, so that refs has ring_in's shape. The selector part fell to 1.2 ps, but the extra switching before refs' edge grew the kick on the bias lines, and branch b became 6.7 ps fast. The estimate was -7.9 ps (lk2). Dropped, since it also cost two starved stages and 60 band units.
2. A working copy of div_sel's ring_in inverter and its load in place of the gate dummy on refs, on top of attempt 1. No change to 0.1 ps (lk3).
3. The stop selector's normal input narrowed, which delays the stop replica in lock only. At 0.8 and 0.9 of the other gates the estimate was +2.2 and -4.6 ps (lkt0.8, lkt0.9). We kept 0.85 (1.7/3.4 um).

A weaker NMOS in the enable pair's first inverter (0.5 um and 0.42 um), which had helped before, slowed the start replica by 5 ps and the mux by nothing, because the replica's inner node swings further on its edge. The tie would have calibrated that out (lkx0.5, lkx0.42).

## Result

divsel bench with the 0.85 selector, schematic, commit fec14fa (build/sim/circuits/d5_CORNER):

| Corner | offset_at_out (ps) | Tie reading (ps) | First injected edge after REF over eight armings (ps) |
|---|---|---|---|
| tt | -0.93 | -1.20 | 1068 to 1077 |
| ss_hot | -2.18 | -1.64 | 1445 to 1450 |
| ff_cold | -1.34 | -0.96 | 825 to 844 |

The injected edge no longer depends much on how long sel has been high before REF's edge. Over the eight armings sel led the fall of refs by 0.55 to 2.4 ns, and the edge moved by at most 19 ps, at ff_cold.
