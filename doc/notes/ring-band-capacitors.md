# Band capacitor spread across corners

The kit's MIM capacitor moves by about 11 % in its areal value and by 0.095 um on each edge between the cap corners, so a 1.33 um unit changes by +26 % and -22 %. With that unit, band 0 at DAC code 0 ran at 625 MHz at ff, 1.89 V, 125 C with res and cap low, and band 63 at code 63 at 792 MHz at ss, 1.71 V, -40 C with res and cap high (scratch schematic runs). The 500 MHz end of the range was lost at the fast corner.

We tried an NMOS gate capacitor switched at its source and drain, whose value moves little with the corners. With the switch open, the gate still sees the depletion capacitance to the substrate, so the top band fell to 591 MHz and the whole band range shrank to 1.5 to 1 at tt. It was dropped.

The bank stays on MIM units, now 1.45 um square (about 5.1 fF), and the iring base was lowered to ten units of the bias diode. The range is now 3.9 to 1 at tt, 25 C, and both ends are met with 9 % to 11 % margin at the extreme corners (ring bench, schematic: 444 MHz lowest at ff_cold, 125 C, and 680 MHz highest at ss_hot, -40 C). The cost is that 625 MHz at tt falls at band 45 rather than mid-range, the top band step at tt is 3.9 %, and the DAC span is about 10 % instead of 6 %, which keeps the band overlap at 35 % or more.

The unit is now 1.55 um square, on stages 1 to 4 and on refs, and the band step is held near 3 % rather than the 3.9 % above (ring-design.md, ring-band-step.md).
