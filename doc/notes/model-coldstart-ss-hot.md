# Cold start at ss_hot, 625 MHz, never reaches lock entry

Around the parameters that the model bench fitted at ss_hot, the logic's `coldstart()` at 625 MHz
timed out after 560,000 frames with cal_fail low and injection never armed, so coldstart_ok is 0
at ss_hot (model bench, ss_hot, schematic, twice). The 500 MHz set at ss_hot and both sets at tt
and ff_cold lock at the model's lock code.

Two checks narrowed it down. Moving dac_delay_s from 6.78 to 6.0 ns, so that clk_ref comes before
REF's falling edge, changed nothing. Swapping either half for the tt default lets it lock: the
ss_hot ring with the tt TDC tables locks in band 58 at DAC 29, and the tt ring with the ss_hot TDC
tables locks in band 46 at DAC 32. Only the two together fail.

With the DAC detuned 16 codes for step calibration, the ss_hot ring's frame walks about 155 ps a
frame, close to the width of the untrimmed ss_hot TDC window (about 150 ps), which points to the
step calibration's coverage of the bins. The sequencer is the logic's, so the case has gone to
the logic designer with the parameter files, and the model is unchanged.
