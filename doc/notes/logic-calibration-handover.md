# Offset calibration never started

In the first full sequence the step calibration finished and the controller moved to the offset
calibration, but cal_tie never rose and lock entry never came. The scratch cocotb cold start at
625 MHz (model's default tt parameters from schematic runs, plant seed 1) ran out its 560,000 frames.

tdc_cal returns to its start only while both of its run inputs are low. Leaving step calibration
dropped one and raised the other on the same edge, so the engine stayed in its hold state. The
sequencer now holds the engines at their start for one cycle on that change as well, as it
already did for commands and losses.
