* Behavioural stand-in for div_sel in XSPICE digital primitives, with the same ports
* and timing rules as the transistor block: SEL set by the falling ring edge of the
* eighth cycle and cleared a fixed time later, injection armed on a falling ring edge
* while REF is low and held until the next REF edge, divider preset during the hold,
* START and STOP passed from the mux-branch replicas, clk_rt timed from START, clk_ref from
* clk_rt and clk_dac, which clocks the code register at the DAC, from clk_ref. The injected
* edge, ref_inj, is REF through an analog delay line, not through the bridges.
.param ds_hold=0.35n ds_rt=1.0n ds_ref=2.0n ds_dac=2.0n ds_sel=0.9n ds_tail=0.5n ds_open=0.4n
.subckt div_sel ref ring_out ring_in ring_tap start_raw stop_raw inj_en cal_tie sel ref_inj start stop div_clk clk_rt clk_ref clk_dac vdd vss
.model sadc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model sdac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model sinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sand d_and(rise_delay=1e-12 fall_delay=1e-12)
.model sor d_or(rise_delay=1e-12 fall_delay=1e-12)
.model sdff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model stff d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model sup d_pullup
.model srt d_buffer(rise_delay={ds_rt} fall_delay={ds_rt})
.model sref d_buffer(rise_delay={ds_ref} fall_delay={ds_ref})
.model sdacclk d_buffer(rise_delay={ds_dac} fall_delay={ds_dac})
.model ssel d_buffer(rise_delay={ds_sel} fall_delay={ds_sel})
.model stail d_buffer(rise_delay={ds_tail} fall_delay={ds_tail})
.model spass d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model sopen d_buffer(rise_delay={ds_open} fall_delay={ds_open})
Ain [ref ring_out ring_in inj_en cal_tie start_raw] [dref dout din den dcal dsr] sadc
Aup one sup

* REF PATH
* The injected edge follows REF through an analog delay line and keeps REF's own timing. Through
* the bridges it landed on the first time point after REF's crossing, up to a time step late, and
* a frame error is the difference of two such landings: at 50 steps a ring cycle the settling run
* at ff_cold swung by -30 to +34 ps at a fixed DAC code and never held its lock count.
Bref_buf refb vss V = v(ref)
Rref_src refb refl 1k
Tref refl vss refd vss Z0=1k TD={ds_hold}
Rref_end refd vss 1k
* the delayed REF, at half its swing across the matched line, squared up to about a 25 ps edge
Bref_inj ref_inj vss V = 0.5*{vdd}*(1 + tanh(4/{vdd}*(2*v(refd) - 0.5*{vdd})))
Art dstart drt srt
Aref drt dcr sref
Adacclk dcr dcd sdacclk

* ARMING
Aoutn dout doutn sinv
Arefn dref drefn sinv
Aenb den denb sinv
Aenl [den drefn] denl sand
Aarm denl doutn NULL denb armed NULL sdff
Astart armed dref NULL denb started startedn sdff
Atail started started_d stail
Atailn started_d started_dn sinv
Ahold [armed started_dn] hold sand

* DIVIDE BY EIGHT
Ac0 one dout startedn NULL c0 c0n stff
Ac1 one c0n startedn NULL c1 c1n stff
Ac2 one c1n startedn NULL c2 c2n stff
Aseven [c0 c1 c2 started] seven sand

* SELECT PULSE
Apulse seven doutn NULL pend pulse NULL sdff
Apend pulse pend ssel
Asel [hold pulse] dsel sor

* START AND STOP
* The STOP gate opens a quarter period into the window: opened with the window, it raced the
* stop_raw edge that falls with ring_out and passed a runt. START and STOP follow the replicas'
* own waveforms, because an edge through the bridges lands on the next time point and the TDC
* then reads the time step, not the frame error.
Awin pulse pulse_late sopen
Aopen [pulse_late dcal] dopen sor
Astrt dsr dstart spass

Aout [dsel dopen c2 drt dcr dcd] [sel open div_clk clk_rt clk_ref clk_dac] sdac
Bstart start vss V = v(start_raw)
Bstop stop vss V = v(stop_raw)*v(open)/{vdd}
.ends
