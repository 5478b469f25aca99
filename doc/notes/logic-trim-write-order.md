# Rejected trim bits came back

The first step calibration cleared a rejected trim bit with one write and set the next pass's
trial bit with a second write on the following edge. The second write was built from the trims
on the outputs, which did not yet hold the first write, so every cleared bit was set again. In a
scratch run of the cocotb cold start at 625 MHz (model's default tt parameters from schematic runs, plant seed 1,
2^14 frames a pass) every cell ended at trim 15 and cal_fail was set.

One write now clears the rejected bits and sets the next trial bit together. The same run then
ended with every trim within two codes of the plant's ideal, the rest of the spread being the
short count (see logic-code-density-hits.md).
