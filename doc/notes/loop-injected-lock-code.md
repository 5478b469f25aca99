# Injected lock code far from the free-running one at ss_hot

The first runs at ss_hot (loop bench run ss3, schematic, ring_osc before commit fec14fa) started the trimmed and phase step runs
on transistors at the free-running lock code, 41, as the tt runs had done. Neither settled. Over
19 frames of the trimmed run the DAC walked from 41 to 36 with the TDC reading -1 or -2 in every
frame, and the frame error at the TDC's pins rose only from about -25 ps to -11 ps. The phase step
run drifted from 42 to 38 in the same way. At tt the injected lock code had been two codes below
the free-running one (31 against 33 in the last CI run), which eight rows of settling covered.

Two things add up at ss_hot. The lock code under injection lies roughly nine codes below the
free-running one, and near the zero bin the TDC reads -1, so the integral filter moves a quarter
of a code a frame. The clock's free cycles also lengthened by only about 2 ps over those five
codes, against 3.7 ps in a free-running scratch run of the same core with the DAC stepped from 41
to 36 by static drivers (0.85 ps a code there). That second point is not explained yet and has
been passed to the circuits designer.

The bench now finds the injected lock code first, in a short closed-loop run on transistors at
twice the loop gain (Ki = 8/16) started at the free-running code, and starts the trimmed,
untrimmed, phase step and frequency step runs at the mean code of its last four frames. The
behavioural settling run enters two codes above that code.
