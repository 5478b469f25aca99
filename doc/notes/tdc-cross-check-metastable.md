# Cross-check frame at a threshold left undecided

The tdc bench's cross-check reads frames around every threshold through the arbiters and the
retiming flops, starting with a frame placed exactly on the threshold. On the extracted TDC of
commit 6ffa226 at ss_hot, mismatch sample 1 stopped the bench there with q0 still between the
rails when it was sampled (tdc bench through signoff/vernier_tdc.toml, ss_hot, sample 1). A
mutex driven exactly at its balance point has no decision to make in a noiseless run, so the
frame says nothing about where the flip lies, and the bench's other frames never ran.

A first fix took an undecided frame at the threshold as no reading and tried the frames 1 ps
either side. The same sample then stopped on the frame 1 ps from q0's threshold, because q0's
own flip lies 1.2 ps from the threshold that the lines give.

The cross-check now takes any frame within 2.5 ps of its threshold that is still undecided when
sampled as no reading, and brackets the flip with the resolved frames on both sides, widening as
before. A frame undecided further out still stops the bench. On the same sample the bench then
ran through, with flips 0.4 to 3.8 ps from the thresholds and tdc_step_min 13.53 ps, tdc_step_max
16.43 ps (tdc bench through signoff/vernier_tdc.toml, ss_hot, samples 1 and 2, extracted TDC of
commit 6ffa226).
