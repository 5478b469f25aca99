.subckt code_reg clk_dac band0 band1 band2 band3 band4 band5 dac0 dac1 dac2 dac3 dac4 dac5 band_q0 band_q1 band_q2 band_q3 band_q4 band_q5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5 vdd vss

* DAC WORD
* The logic selects the DAC word combinationally, so its glitches end at these D pins. The flops
* sit beside dac6 on the analog supply.
Xdac0 clk_dac dac0 vss vss vdd vdd dac_q0 sky130_fd_sc_hd__dfxtp_1 $ kit flop, whose Liberty times the logic's path to it
Xdac1 clk_dac dac1 vss vss vdd vdd dac_q1 sky130_fd_sc_hd__dfxtp_1 $ kit flop, whose Liberty times the logic's path to it
Xdac2 clk_dac dac2 vss vss vdd vdd dac_q2 sky130_fd_sc_hd__dfxtp_1 $ kit flop, whose Liberty times the logic's path to it
Xdac3 clk_dac dac3 vss vss vdd vdd dac_q3 sky130_fd_sc_hd__dfxtp_1 $ kit flop, whose Liberty times the logic's path to it
Xdac4 clk_dac dac4 vss vss vdd vdd dac_q4 sky130_fd_sc_hd__dfxtp_1 $ kit flop, whose Liberty times the logic's path to it
Xdac5 clk_dac dac5 vss vss vdd vdd dac_q5 sky130_fd_sc_hd__dfxtp_1 $ kit flop, whose Liberty times the logic's path to it

* BAND WORD
Xband0 clk_dac band0 vss vss vdd vdd band_q0 sky130_fd_sc_hd__dfxtp_1 $ on clk_dac with the DAC word, so a band step and its code land together
Xband1 clk_dac band1 vss vss vdd vdd band_q1 sky130_fd_sc_hd__dfxtp_1 $ on clk_dac with the DAC word, so a band step and its code land together
Xband2 clk_dac band2 vss vss vdd vdd band_q2 sky130_fd_sc_hd__dfxtp_1 $ on clk_dac with the DAC word, so a band step and its code land together
Xband3 clk_dac band3 vss vss vdd vdd band_q3 sky130_fd_sc_hd__dfxtp_1 $ on clk_dac with the DAC word, so a band step and its code land together
Xband4 clk_dac band4 vss vss vdd vdd band_q4 sky130_fd_sc_hd__dfxtp_1 $ on clk_dac with the DAC word, so a band step and its code land together
Xband5 clk_dac band5 vss vss vdd vdd band_q5 sky130_fd_sc_hd__dfxtp_1 $ on clk_dac with the DAC word, so a band step and its code land together
.ends
