# First frame inside the re-arm

The bench's first single-frame runs put the first start edge 0.3 ns into the transient, with
clk_rt falling at 0.09 ns to leave the lines re-armed from the operating point. A stop edge
60 ps ahead of start then reached the capture stack while the re-arm device was still letting
go, and every threshold of that frame moved by -16 ps against a frame at D = 0 (tdc bench, tt,
nominal, schematic). At ff_cold, with clk_rt low from time zero and the arm nodes steered by
.nodeset, the operating point settled with both lines already fired, so no edge reached the
restored taps.

clk_rt is now high at time zero and falls at 0.2 ns, and the first start edge comes at 0.7 ns.
Frames at D = -60 and +60 ps then give thresholds within 1.1 ps of a frame at D = 0, against
16 ps before (frame reader of the tdc bench, tt, nominal, trim code 8, offset code 16,
schematic).

The bench now holds both arm nodes high by .ic while the operating point is found and keeps
clk_rt low from time zero, so no re-arm precedes the first frame and its first edge comes 0.1 ns
in. Frames at D = 0, -38 and +37 ps read the same thresholds within 0.2 ps as with the re-arm
at time zero (tdc bench, ff_cold, nominal and sample 1, schematic; tdc-bench-cpu.md).
