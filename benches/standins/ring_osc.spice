* Behavioural stand-in for ring_osc: five slew-limited stages with the same ports.
* The stage current follows iring (sensed across a 1 kohm load), and the band code
* scales the stage capacitance, so that f = fc * step^(band - 32) * iring / iring_mid.
* Parameters are fitted to the transistor ring bench by benches/loop.py.
.param ro_fc=625e6 ro_step=1.03 ro_imid=100u
.subckt ring_osc ref_inj sel cal_tie iring b0 b1 b2 b3 b4 b5 out ring_in ring_tap start_raw stop_raw vdd vss
.param cstage=20f
Rsense iring vss 1k
Bcode code vss V = (v(b0)>0.9) + 2*(v(b1)>0.9) + 4*(v(b2)>0.9) + 8*(v(b3)>0.9) + 16*(v(b4)>0.9) + 32*(v(b5)>0.9)
Rcode code vss 1meg
* Stage current for the fitted frequency: each half period spans five stages
* that each slew 0.9 V through the stage capacitance; 1.128 corrects for the
* soft tanh edges (measured free-running at 625 MHz, band 32, code 32).
Bistage istage vss V = 1.128*9*{cstage}*{ro_fc}*pow({ro_step}, v(code)-32)*(v(iring)/1k)/{ro_imid}
Ristage istage vss 1meg
B1 vss s1 I = v(istage)*(max(tanh(30*(0.9-v(out))),0)*tanh(max(v(vdd)-v(s1),0)/0.05) + min(tanh(30*(0.9-v(out))),0)*tanh(max(v(s1)-v(vss),0)/0.05))
C1 s1 vss {cstage}
Rleak1 s1 vss 100meg
B2 vss s2 I = v(istage)*(max(tanh(30*(0.9-v(s1))),0)*tanh(max(v(vdd)-v(s2),0)/0.05) + min(tanh(30*(0.9-v(s1))),0)*tanh(max(v(s2)-v(vss),0)/0.05))
C2 s2 vss {cstage}
Rleak2 s2 vss 100meg
B3 vss s3 I = v(istage)*(max(tanh(30*(0.9-v(s2))),0)*tanh(max(v(vdd)-v(s3),0)/0.05) + min(tanh(30*(0.9-v(s2))),0)*tanh(max(v(s3)-v(vss),0)/0.05))
C3 s3 vss {cstage}
Rleak3 s3 vss 100meg
B4 vss ring_in I = v(istage)*(max(tanh(30*(0.9-v(s3))),0)*tanh(max(v(vdd)-v(ring_in),0)/0.05) + min(tanh(30*(0.9-v(s3))),0)*tanh(max(v(ring_in)-v(vss),0)/0.05))
C4 ring_in vss {cstage}
Rleak4 ring_in vss 100meg
* Stage 4 replica: refs falls when ref_inj rises.
Brefs vss refs I = v(istage)*(max(tanh(30*(0.9-v(ref_inj))),0)*tanh(max(v(vdd)-v(refs),0)/0.05) + min(tanh(30*(0.9-v(ref_inj))),0)*tanh(max(v(refs)-v(vss),0)/0.05))
Crefs refs vss {cstage}
Rleakrefs refs vss 100meg
* Injection mux: the selected input drives the fifth stage.
Bmux muxin vss V = v(sel) > 0.9 ? v(refs) : v(ring_in)
Rmux muxin vss 1meg
B5 vss out I = v(istage)*(max(tanh(30*(0.9-v(muxin))),0)*tanh(max(v(vdd)-v(out),0)/0.05) + min(tanh(30*(0.9-v(muxin))),0)*tanh(max(v(out)-v(vss),0)/0.05))
C5 out vss {cstage}
Rleak5 out vss 100meg
* Mux branch replicas; cal_tie takes both from refs.
Bsstart sstart vss V = v(refs)
Rsstart sstart vss 1meg
Bsstop sstop vss V = v(cal_tie) > 0.9 ? v(refs) : v(ring_in)
Rsstop sstop vss 1meg
Bstart_raw vss start_raw I = v(istage)*(max(tanh(30*(0.9-v(sstart))),0)*tanh(max(v(vdd)-v(start_raw),0)/0.05) + min(tanh(30*(0.9-v(sstart))),0)*tanh(max(v(start_raw)-v(vss),0)/0.05))
Cstart_raw start_raw vss {cstage}
Rleakstart_raw start_raw vss 100meg
Bstop_raw vss stop_raw I = v(istage)*(max(tanh(30*(0.9-v(sstop))),0)*tanh(max(v(vdd)-v(stop_raw),0)/0.05) + min(tanh(30*(0.9-v(sstop))),0)*tanh(max(v(stop_raw)-v(vss),0)/0.05))
Cstop_raw stop_raw vss {cstage}
Rleakstop_raw stop_raw vss 100meg
* Ring tap: stage 2's output through two fast inverters.
Btap ring_tap vss V = v(vdd) * (0.5 + 0.5*tanh(30*(v(s2)-0.9)))
Rtap ring_tap vss 1meg
.ends

