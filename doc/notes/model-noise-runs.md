# Mirror gate noise read from the wrong plot

The first deck for the DAC and bias noise held the ring still, ran an operating point at two DAC
codes for the gate voltage a code, and then ran `.noise` at both mirror gates, writing
`noise1.onoise_spectrum` and `noise3.onoise_spectrum`. ngspice ran both noise analyses and then
reported "no such vector" for both spectra (model bench scratch run at tt, schematic). It numbers
the noise plots after the operating-point plots of the same session, so the first spectrum was
not noise1. A toy deck with two operating points before one noise run showed the spectrum as
noise2.

The deck now runs its noise analyses first and the operating points after them, as the forced
ring-node deck does, which has no operating point before its first noise run.

Before that, `.noise` with the supply as its input source stopped with "Noise input source has no
AC value". Both noise decks now carry a small source with an AC value of 1 V that drives only a
noiseless resistor, and name it as the input. The output spectra do not depend on it.
