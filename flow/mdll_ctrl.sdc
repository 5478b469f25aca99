source /opt/signoff/sdc.tcl

# TIMING OF THE BLOCKS AROUND
set period      12.8   ;# clk_ref
set div_period  6.4    ;# div_clk at a ring of 1250 MHz, above any band that band search can select
set rt_to_ref   1.2    ;# clk_rt to clk_ref at this pin, least over corners
set retime_cq   0.45   ;# the TDC retiming flop's clock-to-q, worst over corners
set dac_tap_slow 4.3   ;# clk_ref at this pin to the REF-buffer tap that clocks the DAC's flops, least at ss_hot
set dac_tap_fast 1.9   ;# the same, least at ff_cold
set dac_setup   0.3    ;# setup of sky130_fd_sc_hd__dfxtp_1 at the slow Liberty corner

# The tap is timed at its own analog corner, the slow Liberty against ss_hot
# and the fast against ff_cold. The flow bench's timing sessions set
# dac_tap_corner before reading this file. The flow reads it once for both
# Liberty corners and gets the slow tap, so its repair works on the slow
# pairing and the fast one is judged in the bench's fast session.
if {![info exists ::dac_tap_corner]} { set ::dac_tap_corner slow }
switch -- $::dac_tap_corner {
    slow    { set dac_tap $dac_tap_slow }
    fast    { set dac_tap $dac_tap_fast }
    default { error "dac_tap_corner is $::dac_tap_corner, not slow or fast" }
}

# CLOCKS
create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DOMAIN CROSSINGS
# Every crossing between clk_ref and div_clk passes a synchroniser, a Gray
# count or a count read after its window has closed, so each keeps a bound of
# the capturing clock's period in place of a setup check, and has no hold
# check. The Gray count needs its bits within one clk_ref period of each
# other, which the shorter div_clk bound also gives.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_max_delay $period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]

# TDC CODE
# The TDC's retiming flop launches tdc_q and tdc_cal on clk_rt, which leads
# clk_ref at this pin by rt_to_ref at least and 3.2 ns at most, so the delays
# count from the clk_ref port. Only the capture registers take them, the
# filter's select through one gate.
set tdc_inputs [get_ports {tdc_q[*] tdc_cal}]
set_input_delay -clock clk_ref -max [expr {$period - $rt_to_ref + $retime_cq}] $tdc_inputs
set_input_delay -clock clk_ref -min [expr {$period - 3.2}] $tdc_inputs

# DAC AND BAND
# Kit flops at the DAC take both words on a tap of the REF buffer dac_tap
# after clk_ref at this pin, so the words must settle one setup before it.
set dac_outputs [get_ports {band[*] dac[*]}]
set_output_delay -clock clk_ref -max [expr {$period - $dac_tap + $dac_setup}] $dac_outputs
set_output_delay -clock clk_ref -min 0.0 $dac_outputs

# OTHER ANALOG CONTROLS
# The trim and offset codes and the two enables must reach the analog blocks
# 4 ns after clk_ref at this block's pin, within the first third of the frame.
set analog_outputs [get_ports {trim[*] ofs[*] inj_en cal_tie}]
set_output_delay -clock clk_ref -max [expr {$period - 4.0}] $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs

# REGISTER PORT AND STATUS
set host_inputs [get_ports {rst_n rate_sel reg_addr[*] reg_wdata[*] reg_we}]
set host_outputs [get_ports {reg_rdata[*] locked cal_fail}]
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 4.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max 4.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

set outside [at_mean_arrival div_clk]
set_output_delay {*}$outside -max 4.0 [get_ports ref_lost]
set_output_delay {*}$outside -min 0.0 [get_ports ref_lost]
