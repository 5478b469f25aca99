# Bank tracks pinned too close

The stop line's four trim nets of a cell were pinned to one track level so that their stubs
cross the line's track. With the varactors three columns apart, neighbouring tracks ended
0.13 um apart and failed met1.2 in both decks, because the level search checks spacing but
pinned nets bypass it.

The varactors now stand four columns apart, which leaves one free column between the tracks.
