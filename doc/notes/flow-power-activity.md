# Flow power read 190 times too high

The first power figure from the flow bench was 331.6 mW, with the switching
activity of the logic bench's preset_entry case annotated on the inputs and
register outputs (layout of the first flow run, typical Liberty). With a
default activity of 0.1 a cycle on every input the same layout read 3.61 mW.

The cause was the unit of `set_power_activity -density`. The bench counted
transitions a second in the VCD, and OpenSTA takes the density in
transitions a library time unit, here a nanosecond, so every annotated pin
toggled 10^9 times too often.

The bench now scales each density by `sta::time_ui_sta 1.0`, the session's
time unit in seconds. The same layout then read 1.74 mW, and a test checks the
densities and duty cycles that the VCD reader gives on a small VCD.
