# The step calibration's core run in the DAC fault

In the clean-clone CI run of 04cb6f0 the DAC fault's model bench at tt stopped in the step
calibration's core run: the start edge of the last REF frame found no stop edge within half a
frame, because the free divider's eighth-cycle stop edge of that frame came after the run's end.
The stop edges come 8 T apart, not a frame apart, so any frame can also hold none or two of them
once the walk crosses half a frame.

The run now judges the start edges whose half-frame window lies inside the run, and pairs each
stop edge in that span with its nearest start edge (free_readings in benches/model.py). It fails
when the span holds fewer stop edges than one less than its frames.
