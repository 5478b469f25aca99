# Retiming clock too slow at ss_hot

Once the lines were fast enough for the tdc bench's latency check at ss_hot, its first
retimed run stopped with "frame 0: q0 unresolved when sampled" (tdc bench, ss_hot, nominal,
extracted netlist of commit 1b65c99 with the lines widened 3 times in a scratch copy). Every
q output sat between 1.2 and 1.4 V when the bench read it, 0.8 ns after clk_rt.

A transient of the same edges (trim code 8) showed the cause in the flops' clock. The extracted ck and ckb
carry about 40 fF each, and their 0.84/1.68 um drivers are too weak for them at ss_hot:
ck began to rise 0.4 ns after clk_rt and reached only 1.07 V before clk_rt fell again, so
the slave latches never opened fully and the re-arm never fired. The unmodified extracted
netlist behaves the same, while the schematic's ck crosses half supply 0.2 ns after clk_rt. The
fault had stayed hidden because the bench never got past its latency check at ss_hot.

Both clock inverters are now 2.52/5.04 um. In the same transient ck then crosses half
supply 0.25 ns after clk_rt and q0 0.5 ns after it, inside the bench's 0.8 ns.
The level frames of the tdc bench read nine levels without bubbles at ss_hot (nominal,
extracted TDC, commit 5f95f46).

The mismatch samples showed a second case. The cross-check of sample 1 places a frame on
each threshold, where the mutex stays undecided for a few hundred picoseconds, and q0 or
q5 then crossed half supply 0.72 to 0.75 ns after clk_rt, too close to the bench's reading
at 0.8 ns (tdc bench, ss_hot, sample 1, extracted TDC, commit 5f95f46 and a scratch copy).
The flops' slave gates, master inverters and output inverters are now twice as wide, which
brings q of an ordinary frame 0.13 ns earlier in our transient (ss_hot, trim code 8).
Three times as wide was worse, because the minimum master gate then charged too large a
master inverter, and q0 stayed between the rails in a level frame of the nominal run.
Sample 1 at ss_hot still stops in its cross-check with the flops at twice the width (q0,
scratch copy of commit 6ffa226), so a frame that sits exactly on a threshold needs more
than the 0.8 ns that the bench leaves between clk_rt and its reading of q.
