# Behavioural settling run hunts at ff_cold

The settling run at ff_cold (loop bench run ff1, the ring and divider stand-ins fitted at the
corner, DAC, bias, TDC and output buffer as transistors, 50 steps a cycle) entered at DAC 36, one
code above the lock code of 34.8 expected at the fine step, and never raised the lock flag in its
51 frames. After eight frames of closing it reached DAC 33 and then hunted between 32 and 33 with
TDC codes of -2 to +2:

    4 -4 -2 -3 -2 -2 -1 -1 0 0 0 -1 1 -1 0 -1 0 0 0 0 0 -1 1 -1 0 -2 2 -1 1 -2 2 -1 1 -1 2 -1 1 -1 0 -1 1 0 0 0 -1 2 -1 0

Every +2 or -2 restarts the lock counter, so no 32 frames in a row stayed within one LSB, and
locked is 0 at ff_cold, since there it needs the settling run to lock.

The transistor frames of ff1 then started at DAC 33, the settling run's lock code, while the
transistors settled at 34.8, the code expected from the band's ends and the model's injection
offset (34.77). The twin's frame errors fell from +30.9 to -1.9 ps over the judged frames, which
gave a DJ of 30.32 ps against the limit of 30, and the phase step arrived on a frame at +25 ps, so
the stepped frame read -4.9 ps, the TDC read 0 and corner_sign_ok was 0. The step error was 9.0 %.

| Corner (run) | Expected code | Settling run (behavioural) | Twin on transistors |
|---|---|---|---|
| tt (tt2) | 26.54 | no settling run | 27.50 |
| ss_hot (ss1) | 24.72 | 24.14 | 25.71 |
| ff_cold (ff1) | 34.77 | 33.01, not locked | 34.79 |

The stand-ins do not reproduce the transistor loop's lock code. On the same eight-code DAC step
the stand-in ring settles faster than the transistor ring (ss1: 63 % after 1.33 ns against 3.03 ns,
9.66 ps against 9.17 ps; ff1: 1.05 ns against 1.53 ns, 17.50 ps against 18.52 ps), and their
injected edge comes from the divider stand-in's fitted delays, not from the mux and its replicas.

The runs in lock at ss_hot and ff_cold now start at the expected code, beside the settling run,
as at tt. This has not been run at ss_hot or ff_cold yet. The settling run's hunting at ff_cold is
not fixed: the stand-in ring should follow the DAC's current through the settling that the DAC
step check measures on the transistor ring, and the run should then be repeated.

## Cause and fix

The hunting came from the stand-in divider, not from the loop. Its injected edge, ref_inj, went
from REF through an adc_bridge, a digital delay and a dac_bridge. A bridge turns a crossing into an
event at the first time point after it, so the injected edge landed up to one time step late, and
at 50 steps a ring cycle a step is up to 32 ps at ff_cold. A frame error is the injected edge of
one frame less that of the frame before (STOP follows the ring from the last injection, START the
new one), so it carried the difference of two landings. In the settling run of the CI run of c1b775c at ff_cold the delay from
REF's crossing to START's rose by 10 to 22 ps on 8 of 51 frames and fell back on the next one (51.8
ps between the least and the largest); the frame errors swung by the same amounts in pairs, -24.6
then +18.2 ps, -29.5 then +32.1 ps, with the DAC fixed at 33, and each swing of two LSBs restarted
the lock counter. In the twin on transistors the same delay held within 2.3 ps after the first
frames. At ss_hot the landings spread over 14 ps, enough to pass.

The stand-in now takes ref_inj from REF through an analog delay line (a lossless line of the fitted
delay, matched at both ends and squared up by a behavioural buffer), so the injected edge keeps
REF's own timing. Everything else in the stand-in is unchanged.

Run on the deck of the CI run of c1b775c at ff_cold (its settling run, the fitted stand-ins and the
same netlists, only the divider stand-in replaced, run alone with signoff's .spiceinit): the loop
entered at DAC 36, reached DAC 33 after eight frames and held code 0 on every frame after, and the
lock flag rose after 40 trace rows; judged over the counter's 32 frames (9 to 40), locked 1, frame
errors -3.6 to -5.7 ps after the first four (-13.9 to -19.9 ps), mean code 33.80, in 329 s of
ngspice CPU. The stand-in ring's lock code is still 1.7 codes below the transistors' (35.50 in the
twin of that run).
