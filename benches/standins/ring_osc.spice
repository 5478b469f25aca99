* Behavioural stand-in for ring_osc: five inverting RC stages with the same ports.
* The stage current follows iring (sensed across a 1 kohm load) through a first-order lag
* of ro_tau, which stands for the ring's mirrors, and the band code scales it, so that
* f = ro_f0 * ro_step^(band - ro_band) * (iring / ro_imid)^ro_alpha once settled.
* benches/loop.py writes a copy with the parameters fitted to the corner's transistor
* ring and DAC; the values here are a tt example.
.param ro_f0=625e6 ro_band=46 ro_step=1.017 ro_imid=100u ro_alpha=1 ro_tau=1p
.subckt ring_osc ref_inj sel cal_tie iring b0 b1 b2 b3 b4 b5 out ring_in ring_tap start_raw stop_raw vdd vss
Rsense iring vss 1k
Bcode code vss V = (v(b0)>0.9) + 2*(v(b1)>0.9) + 4*(v(b2)>0.9) + 8*(v(b3)>0.9) + 16*(v(b4)>0.9) + 32*(v(b5)>0.9)
Rcode code vss 1meg
* Each stage settles exponentially toward a soft inverse of its input between the
* rails, with a time constant of 20 fF times 0.9 V over the stage current. Stages that slewed at a constant
* current were piecewise linear, so the time step never shrank at their switching points
* and the period snapped to whole time steps. 0.7364 sets 625 MHz on its own, without
* the core's loads, at 223 steps a cycle; at 50 steps a cycle it runs 0.4 % slow.
Blag_in lag_in vss V = v(iring)
Rlag lag_in lag 1k
Clag lag vss {ro_tau/1k}
Bistage istage vss V = 0.7364*9*20f*{ro_f0}*pow({ro_step}, v(code)-{ro_band})*pow(max(v(lag)/1k, 1n)/{ro_imid}, {ro_alpha})
Ristage istage vss 1meg
B1 vss s1 I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(out)))) - v(s1))/0.9
C1 s1 vss 20f
Rleak1 s1 vss 100meg
B2 vss s2 I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(s1)))) - v(s2))/0.9
C2 s2 vss 20f
Rleak2 s2 vss 100meg
B3 vss s3 I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(s2)))) - v(s3))/0.9
C3 s3 vss 20f
Rleak3 s3 vss 100meg
B4 vss ring_in I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(s3)))) - v(ring_in))/0.9
C4 ring_in vss 20f
Rleak4 ring_in vss 100meg
* Stage 4 replica: refs falls when ref_inj rises.
Brefs vss refs I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(ref_inj)))) - v(refs))/0.9
Crefs refs vss 20f
Rleakrefs refs vss 100meg
* Injection mux: the selected input drives the fifth stage.
Bmux muxin vss V = v(sel) > 0.9 ? v(refs) : v(ring_in)
Rmux muxin vss 1meg
B5 vss out I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(muxin)))) - v(out))/0.9
C5 out vss 20f
Rleak5 out vss 100meg
* Mux branch replicas; cal_tie takes both from refs.
Bsstart sstart vss V = v(refs)
Rsstart sstart vss 1meg
Bsstop sstop vss V = v(cal_tie) > 0.9 ? v(refs) : v(ring_in)
Rsstop sstop vss 1meg
Bstart_raw vss start_raw I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(sstart)))) - v(start_raw))/0.9
Cstart_raw start_raw vss 20f
Rleakstart_raw start_raw vss 100meg
Bstop_raw vss stop_raw I = v(istage)*(0.5*v(vdd)*(1 + tanh(8*(0.5*v(vdd)-v(sstop)))) - v(stop_raw))/0.9
Cstop_raw stop_raw vss 20f
Rleakstop_raw stop_raw vss 100meg
* Ring tap: stage 2's output through two fast inverters.
Btap ring_tap vss V = v(vdd) * (0.5 + 0.5*tanh(30*(v(s2)-0.9)))
Rtap ring_tap vss 1meg
.ends

