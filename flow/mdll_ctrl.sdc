source /opt/signoff/sdc.tcl

set period 12.8

# CLOCKS
create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name div_clk -period $period [get_ports div_clk]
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
# one period in place of a setup check, and has no hold check.
set_max_delay $period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_max_delay $period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]

# TDC CODE
# The TDC's retiming flop launches tdc_q and tdc_cal on clk_rt, 1.2 to 3.2 ns ahead of clk_ref at this pin (divsel bench, schematic), so the delays count from the clk_ref port with the flop's 0.8 ns clock-to-q (tdc bench, schematic).
set tdc_inputs [get_ports {tdc_q[*] tdc_cal}]
set_input_delay -clock clk_ref -max [expr {$period - 1.2 + 0.8}] $tdc_inputs
set_input_delay -clock clk_ref -min [expr {$period - 3.2}] $tdc_inputs

# ANALOG CONTROLS
# The DAC, band, trim and offset codes and the two enables must reach the
# analog blocks 4 ns after clk_ref at this block's pin, within the first third
# of the frame.
set analog_outputs [get_ports {band[*] dac[*] trim[*] ofs[*] inj_en cal_tie}]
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
