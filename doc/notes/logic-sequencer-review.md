# Sequencer: lock out of reach, a stop in mid-search, recalibration

Three sequences of the controller hung or left stale state (design review DR-37 to DR-39). Each
now has a case in the logic bench (tests/logic/logic_cases.py) that fails on the RTL before the
fix, run once on copies of the RTL of aea75d3 and of d5a1bf1 (the commit before the fix) with
`python3 benches/logic.py --rtl COPY --case ...`, and passes on the fixed RTL.

| Case | Fixed RTL | RTL of d5a1bf1 | RTL of aea75d3 |
|---|---|---|---|
| preset_out_of_reach | passed | failed: injection still on 1200 frames after an entry out of reach (DAC 63, locked 0) | failed, the same |
| stop_mid_search | passed | failed: stop at frame 282: the 500 MHz search chose band 31, nearest 19 | failed, the same |
| recalibration_from_trims | passed | failed: the recalibration failed (cal_fail) | failed, the same |

## Lock entry beyond the DAC's reach (DR-37)

S_LOCK left only on the lock flag, and the saturation rule ran only in S_TRACK, so a preset entry
in a band whose lock code lies beyond the DAC railed the DAC with injection on and the lock flag
low for ever. The case presets band 42, four below the plant's nearest (46), where the frame error
at DAC 63 is +398 ps and the TDC reads +4. Before the first lock, lock is now lost when the code
sits at +-4 for 16 frames with the DAC at a rail, or when the flag has not risen 1,024 frames
after the entry. Saturated codes while the DAC still moves do not count: a cold start whose lock
code lies 20 codes from 32 saturates for about as many frames as it pulls in (a code a frame at
Ki 1/4, at ff_cold's 20 ps a code), and the plain rule of track would have dropped it.

## Stop at the edge where a count ends (DR-38)

band_search's clock gate closed when run was low and phase was P_START, so the branch that clears
job, search and have_best on a stop never ran when the stop came at the edge where a count ended.
The case measures when the band output first changes at 625 MHz (frame 284 after reset), stops at
each of frames 278 to 285, each time from a fresh reset, switches REF to 62.5 MHz without a reset
and gives a cold start. A first run with the default 500 MHz plant, whose nearest band is 31,
passed on the old RTL: the stop at frame 282 left job 1 and bit 5 set (read from the search's
registers), but the comparison of the result with its neighbours found 31 beside 32. The 500 MHz
ring now runs 15 % fast, so that its nearest band is 19 and a search that keeps bit 5 cannot reach
it. The gate now stays open until job, search and have_best are clear.

## Recalibration from other trims (DR-39)

The first pass ORed its trial bit into the old trims. From 0111 the first trial was 1111, too
wide for a cell that aims at 1011, and the search went on from the stale 0111: in the case every
cell's step came out at about 7 ps, under the last pass's 10 ps, and the calibration failed. The
plant's steps are shifted so that every cell aims at 1011 (the largest code whose step is at most
15 ps). The first pass now writes 1000 to every cell.

Two more cases came with these: takeover_mid_search (a preset entry 1,500 frames into band
search takes over and locks, and the cold start after it searches afresh) and track_ramp at 500
MHz beside the one at 625 MHz. Both passed on the fixed RTL.
