# Fitting the ring stand-in in its own loads

The settling run at ss_hot and ff_cold uses behavioural stand-ins for the ring and the divider,
with the transistor DAC, bias, TDC and output buffer. Six versions did not work.

- The ring stand-in kept its stage capacitance in a `.param` line inside the subcircuit. ngspice 45
  read that line as a subcircuit parameter without a value and stopped with a fatal error, so the
  stand-in had never run on this ngspice. The 20 fF is now written into the stage lines.
- The first fit scaled the stand-in by a run with the transistor divider on its nodes, but the
  settling run puts the divider's stand-in there, whose XSPICE bridges load nothing. The run that
  calibrates the stand-in now carries the divider's stand-in too.
- A single fit set the exponent of the current and then the frequency scale from a run at the
  guessed exponent. At ss_hot (scratch run, schematic) the fitted stand-in ran at 623.0 MHz at
  DAC 32 against the transistor ring's 621.2 MHz, about four codes off. The bench now fits twice,
  each time from the stand-in's own run. In the loop bench at ss_hot with the exponential stages
  (run ss5, schematic) the second run read 605.8, 621.3 and 635.7 MHz at DAC 0, 32 and 63
  against the transistor ring's 605.6, 621.2 and 635.5 MHz.

The DAC delivers 89.4 to 98.2 uA into the stand-in's 1 kohm sense at ss_hot (run ss5), a span of
9.8 %, while the transistor ring moves by 4.9 % over the DAC's codes there, so the fitted frequency
follows the current to the power 0.52.

The first settling runs at ss_hot (runs ss3 and ss4, schematic) never held lock. The stand-in's
clock cycles scattered by 10 to 20 ps from cycle to cycle, and the TDC read from -4 to +4 in
consecutive frames. Its stages slewed at a constant current and switched that current within one
time step, so every waveform was piecewise linear and the truncation error never cut the step at
a switching point. On its own at a fixed 100 uA (scratch runs, no kit devices) the stand-in's
period came out as a whole number of time steps: 1612.6 ps with 11.4 ps rms at 32 steps a cycle,
1647.4 ps with 11.6 ps rms at 50, exactly 1650 ps at 64, against 1600 ps at 223. The stages now
settle exponentially toward a soft inverse of their input. That version gives 1606.7 ps with
0.2 ps rms at 50 steps a cycle and 1599.6 ps at 223, and a 1 % step of the current moves the
period by 15.8 ps at both. The settling run and the stand-in's own runs therefore take 50 steps
a cycle. At 32 steps a cycle the scatter was still 3.4 ps rms.

In the same runs the divider stand-in opened its STOP gate on the falling ring edge that also
brings stop_raw down, and the two raced. The gate now opens a quarter of a ring period into the
window.

With the exponential stages the settling run at ss_hot locked (run ss5, schematic: behavioural lock
code 38, the transistor finder's 38), but the frame error at the TDC's pins read exactly 0.0 ps in
all ten judged frames. The divider stand-in passed start_raw and stop_raw through XSPICE bridges,
and a bridge places an edge on the first time point after the crossing, so two edges within one
32 ps step left together. START now follows start_raw and STOP follows stop_raw times the gate's
window, both as analog waveforms. In a 12-frame scratch run from code 38 at ss_hot the frame errors
then read 2.6, -15.9, -4.9, -14.4, -0.6 and -15.8 ps, and the codes 0 and -1.
