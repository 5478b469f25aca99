# Loop bandwidth above 6 MHz at ff_cold

The model bench took the loop's LSB at frames.ideal_trim(), the trim code whose step lies
nearest 15 ps. tdc_cal leaves the widest step at or below 15 ps, so the chip's LSB is narrower
and its loop gain higher. At ff_cold (the run of b83bd99 below) the nearest trims (11 10 11 10 11 10
11 8) give a mean step of 14.98 ps and the chip's trims (10 9 10 10 11 10 11 8) 14.48 ps. The loop's Tcode came from the DAC curve
fitted to codes 0, 16, 32, 48 and 63 of the locking band. At ff_cold, 500 MHz, the model locks in
band 0 at DAC 19, low in the DAC's range where the step is largest, and the fitted curve read
2.68 ps a code there against 2.90 ps from the ring alone about that code.

Model bench at ff_cold, b83bd99 (schematic, extracted TDC), Ki 4/16, LSB at the chip's trims and
Tcode from a straight line through the ring alone's periods at the lock code and 4 and 8 codes
either side: bw_625 6.045 MHz and bw_500 7.022 MHz, both above 6 MHz. With the fitted curve's
Tcode but the chip's trims a scratch run had read 5.965 and 6.171 MHz. A single code's step
moves by 1 to 2 ps from run to run there (a scratch run of every code from 12 to 29, 60 ns a
code), so the check reads five codes 4 apart.

Fix: model_figures takes the LSB at frames.chip_trim(), which replays tdc_cal's passes, and
Tcode from the ring alone about the lock code (code_check in benches/model.py). Ki's reset value
is 3/16 (KI_RESET in rtl/mdll_ctrl.sv). On the parameters of the ff_cold run above, 3/16 gives
3.91 and 4.47 MHz. The model bench at ss_hot on da7a54e, the corner of the lowest bandwidth,
gave bw_625 2.20 and bw_500 2.61 MHz at 3/16.
