# Output buffer duty over the corners

The buffer keeps its first stage of 1.2/0.5 um, whose threshold at tt, 25 C is 10 mV below
mid-supply (DC sweep of a single inverter, scratch deck, schematic). In the divsel bench at 625 MHz
in lock (schematic, ring_osc of commit fec14fa, build/sim/circuits/d5_CORNER) the output duty into 50 fF was:

| Corner | Ring's own duty (%) | Output duty (%) | Buffer's shift (points) |
|---|---|---|---|
| tt | 50.84 | 50.33 | -0.51 |
| ss_hot | 52.03 | 49.61 | -2.42 |
| ff_cold | 50.22 | 51.16 | +0.93 |

The output stays within 47 to 53 % with at least 1.8 points to spare, but the 1 % target against
the ring's own duty is missed at ss_hot.

The shift follows the first stage's threshold, and the threshold moves with temperature rather than
with the supply. In the same DC sweeps at tt process, 1.2/0.5 um sits 44 mV below mid-supply at
-40 C and 44 mV above it at 125 C, and every ratio and length we tried (1.1/0.6 to 2.0/0.6 at
0.15 um, 2.4/1.0 at 0.3 um) moved by 75 to 100 mV over that range. The ring's own stages move the
same way, so the ring's duty measured at mid-supply drifts with temperature and the buffer takes
most of that drift back out. A buffer that matched the ring's own duty at every corner would pass the
drift on to the output.

Attempts at the 1 % target:

- 1.2/0.5 um, as above.
- 1.1/0.6 um, in a scratch deck with the first draft of the new ring running free near 625 MHz:
  -0.29 points at tt, -2.32 at ss_hot and +2.65 at ff_cold.
- 1.0/0.65 um in the same deck at tt: +1.28 points, already outside the window at tt before the
  hot corner is considered.

We have not added a duty trim. It would need control bits that outbuf does not have, and the
output duty itself meets 47 to 53 % at every corner.
