# q read one frame late at ss_hot

At ss_hot the retimed level sweep read each frame's word in the next frame: the frame far
below the thresholds gave 000111111 (the flops' state at time zero), and every later frame
gave the code of the one before (tdc bench, ss_hot, nominal, schematic). The bench sampled q
0.4 ns after clk_rt's source edge, which the kit buffer, the two clock inverters and the
slave latch together exceed at that corner.

q is now sampled 0.8 ns after clk_rt, and the bench fails if a sampled q lies between 20 % and
80 % of the supply.
