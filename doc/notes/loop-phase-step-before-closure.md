# Phase step landed before the loop had closed

The first loop run on the repaired blocks (loop bench at tt, schematic, 58 frames at 7.17 ps steps) entered three codes above the free-running lock code and stepped REF by 30 ps at frame 10. The logic's trace showed codes -3, -2 and -2 in the three frames before the step, so the bench judged the run not locked although the flag was high over the judged frames.

The loop settles about three codes below the free-running lock code (34 against 37 in that run), because the ring's cycles under injection are not those of the free-running ring. Entering three codes above the free-running code therefore put the loop six codes from its lock code, and it needed about ten frames to close after injection started at frame 3.

The closure run now enters two codes above the free-running lock code and takes the step at frame 14. In the next run the codes before the step were within one code and the run locked.

The closure run no longer takes a phase step. The 30 ps step now has a run of its own, started at
the code that the finder run settles at (doc/notes/loop-injected-lock-code.md).
