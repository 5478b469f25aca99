# A restarted count kept the old one

In the track case of the cocotb bench (model's default tt parameters from schematic runs, 625 MHz,
plant seed 1) a
relock command chose band 32 and the DAC then ran into its rail. The relock's first count read
453 at band 32, where the plant gives 207.

The band search that starts at reset had opened a count window, and the preset entry a few frames
later left it open. The relock's new start reloaded the window timer while the gate was still
high, so the div_clk side never saw it fall and went on from the old count.

A start now closes the gate for eight clk_ref cycles before it opens the window, so the div_clk
side always clears its count. Every count takes eight frames longer.
