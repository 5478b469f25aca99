# d_cosim ports wider than 32 bits

The first plan for the co-simulated wrapper had a single output vector of 53
bits (band, DAC code, offset, trim and the flags). A test module in the logic
run folder showed what ngspice 45's Icarus interface does with wide ports: a
33-bit output delivered its most significant bit and never its least, and a
40-bit output stalled the transient until it was killed.

The cause is in the Icarus shim of d_cosim, which carries each Verilog port
as a single 32-bit VPI vector word, so bits above 31 are lost or shifted out
of range.

We split the outputs into two ports, `dout[20:0]` and `trim_out[31:0]`, each
within 32 bits. A 32-bit output was checked to deliver both end bits. Any
port that the wrapper gains later must stay within 32 bits as well. With the
5-bit offset bank `dout` is now `dout[21:0]`, as tests/test_logic.py checks.
