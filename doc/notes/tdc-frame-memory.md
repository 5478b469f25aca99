# Consecutive frames read earlier thresholds

The bench first ran its retimed frames 2.8 ns apart in one transient, with clk_rt high for
0.5 ns from 1.5 ns after start. The first frame of each run agreed with thresholds read from
lone frames, but every later one did not: at tt the thresholds moved by -1.1 to -2.0 ps, and at
ss_hot the level sweep read a frame in the middle of a bin as the next code up (tdc bench,
nominal, schematic).

Three frames at D = 0 in one run, at trim code 6 and offset code 16, gave these shifts of the
second and third frame against the first (frame reader of the tdc bench, ss_hot, nominal,
schematic):

| Frame spacing | q0 | q4 | q_cal |
|---|---|---|---|
| 2.8 ns | -6.3 ps | -6.3 ps | -6.8 ps |
| 4.0 ns | -0.5 ps | -0.5 ps | -0.6 ps |
| 6.0 ns | 0.0 ps | 0.0 ps | -0.1 ps |
| 10.0 ns | 0.0 ps | 0.0 ps | -0.1 ps |

The lines do not recover within 1.3 ns of the re-arm at ss_hot, and the shift is the same on
every tap, so it comes from ahead of the cells (capture stacks, the offset node behind its
resistor). In the loop clk_rt stays high for about half of the 12.8 ns frame and the next start
follows its fall by about 5 ns, where the table shows no shift.

Every retimed frame of the bench now runs alone from the operating point, as the thresholds are
read.

The clock-to-q measurement needs a flop that rises and then falls, so its three frames share one
transient, 6 ns apart (tdc-clock-to-q.md). At 2.8 ns the third frame's stop edge reached the
stop line before its re-arm had finished at ss_hot and never arrived at a0.
