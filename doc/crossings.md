# Crossings

The three sign-off corners pair slow transistors with a hot die and low supply, and fast ones
with a cold die and high supply, and the passives follow the process. The specification's
ranges allow other combinations. We ran each block's shortest bench once at four of them,
outside CI, from benches/crossings/crossings.toml, which includes signoff/gemline.toml and adds
these corners.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Case |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | slow and cold |
| ff_hot_low | ff | 1.71 V | 125 C | low | fast and hot at low supply |
| ss_rc_low | ss | 1.71 V | 125 C | low | slow transistors, fast passives |
| ff_rc_high | ff | 1.89 V | -40 C | high | fast transistors, slow passives |

The passives-against-transistors cases keep the supply and temperature of the sign-off corner of
the same process. `make crossings` runs them all:

- ring: `signoff sim benches/crossings/crossings.toml ring --corner CROSSING --at temp=T`. The
  ring's rows sweep both ends of the temperature range, so `--at` holds each crossing at its own.
  ss_cold is also the ss_hot corner's -40 C point of those rows.
- tdc: nominal run only (`--samples 0`). The step rows are judged on mismatch samples in
  sign-off, so here their nominal figures are held to the same limits.
- divsel: as in sign-off.

Every figure is from the schematic. A limit in the table is the sign-off row's.

## Ring, DAC and bias

| Row | Limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 240.97 met | 461.11 met | 416.03 met | 261.4 met |
| range_high | at least 625 MHz | 703.99 met | 1056.08 met | 855.22 met | 919.25 met |
| band_overlap | at least 25 % | 49.91 met | 59.33 met | 40.78 met | 49.06 met |
| ring_range | at least 2.3 | 2.922 met | 2.29 missed | 2.056 missed | 3.517 met |
| band_step | at most 3 % | 3.03 missed | 2.23 met | 1.85 met | 4.63 missed |
| dac_span | 5 to 6 % | 6.07 missed | 6.72 missed | 3.55 missed | 10.02 missed |
| dac_ps_code_low | at most 1.5 ps | 1.689 missed | 1.864 missed | 0.983 met | 2.781 missed |
| dac_ps_code_high | at most 1.5 ps | 1.34 met | 1.422 met | 0.789 met | 2.204 missed |
| dac_settle | at most 3 ns | 1.452 met | 2.649 met | 1.974 met | 1.581 met |
| ring_supply_shift | at most 4 % | 4.75 missed | 1.41 met | 4.89 missed | 1.28 met |
| mux_skew | at most 5 ps | 3.88 met | 3.66 met | 1.97 met | 4.1 met |

## Vernier TDC

| Row | Limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| tdc_step_min | at least 10 ps | 14.74 met | 13.96 met | 13.98 met | 14.27 met |
| tdc_step_max | at most 25 ps | 15.39 met | 16.02 met | 15.36 met | 16.13 met |
| tdc_levels | 9 | 9 met | 9 met | 9 met | 9 met |
| tdc_trim_monotonic | at least 1 | 1 met | 1 met | 1 met | 1 met |
| tdc_trim_reach_down | at least 10.5 ps | 15.05 met | 14.46 met | 18.3 met | 11.32 met |
| tdc_trim_reach_up | at least 4.5 ps | 13.33 met | 12.13 met | 15.91 met | 8.97 met |
| tdc_ofs_monotonic | at least 1 | 1 met | 1 met | 1 met | 1 met |
| tdc_ofs_range_neg | at most -60 ps | -95.81 met | -60.49 met | -66.61 met | -85.54 met |
| tdc_ofs_range_pos | at least 60 ps | 84.93 met | 55.78 missed | 60.41 met | 77.7 met |
| tdc_ofs_step | at most 5 ps | 8.87 missed | 4.02 met | 4.28 met | 5.49 missed |

## Divider and select

| Row | Limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| clk_rt_delay | at least 1 ns | 3.066 met | 1.983 met | 2.728 met | 1.883 met |
| clk_ref_after_rt | at least 1.2 ns | 2.95 met | 1.825 met | 2.482 met | 1.685 met |
| sel_stuck | at most 0 | 0 met | 0 met | 0 met | 0 met |
| arm_runts | at most 0 | 0 met | 2 missed | 0 met | 0 met |
| arm_early | at most 0 | 0 met | 1 missed | 0 met | 0 met |
| divider | at least 1 | 1 met | 1 met | 1 met | 1 met |
| sel_width | printed | 870.7 | 858.9 | 856.8 | 883.4 |
| start_stop_offset | printed | -9.241 | 7.274 | 1.368 | -6.159 |
| outbuf_duty_error | printed | 2.27 | 2.199 | 0.1096 | 1.426 |
| offset_at_out | -5 to 5 ps | -7.835 missed | 8.215 missed | 3.012 met | -5.322 missed |
| sel_margin | at least 1 | 2.033 met | 1.757 met | 1.697 met | 1.583 met |
| selb_margin | at least 1 | 1.449 met | 1.181 met | 1.083 met | 1.105 met |
| arm_lead | at least 160 ps | 509.3 met | -265.3 missed | 358.2 met | 247 met |
| outbuf_duty | 47 to 53 % | 47.73 met | 52.2 met | 49.89 met | 51.43 met |
| outbuf_shift | printed | -1.02 | -0.8468 | -2.213 | 1.471 |

## What misses

The ring covered 500 to 625 MHz with its bands overlapping at every crossing, the TDC gave nine
levels with every cell's step between 13.96 and 16.13 ps after trim, and the divider divided by
eight with no stuck SEL. The locked rows that these benches carry were all met. div_sel's arming
did not work at ff_hot_low (below), which is the one crossing at which a block stopped doing its
job.

Most of the misses are rows that signoff/pending already lists as open at the sign-off corners
(band_step, dac_span, dac_ps_code_low and high, ring_supply_shift, tdc_ofs_step). These rows
are not in signoff/pending and missed at a crossing:

| Block | Row | Crossing | Figure | Limit |
|---|---|---|---|---|
| ring_osc, dac6, bias | ring_range | ff_hot_low | 2.29 | at least 2.3 |
| ring_osc, dac6, bias | ring_range | ss_rc_low | 2.056 | at least 2.3 |
| div_sel with ring_osc | arm_runts | ff_hot_low | 2 | 0 |
| div_sel with ring_osc | arm_early | ff_hot_low | 1 | 0 |
| div_sel with ring_osc | arm_lead | ff_hot_low | -265.3 ps | at least 160 ps |
| div_sel with ring_osc | offset_at_out | ss_cold | -7.835 ps | -5 to 5 ps |
| div_sel with ring_osc | offset_at_out | ff_hot_low | 8.215 ps | -5 to 5 ps |
| div_sel with ring_osc | offset_at_out | ff_rc_high | -5.322 ps | -5 to 5 ps |
| vernier_tdc | tdc_ofs_range_pos | ff_hot_low | 55.78 ps | at least 60 ps |

- At ff_hot_low the arming fails: in the worst arming phase SEL rises 265 ps after REF's edge
  reaches the mux, two arming phases leave runts and one injects early. This is the one crossing
  at which a block stops doing its job, and it lies in div_sel's arming path.
- ring_range falls below 2.3 at both crossings with low passives at 125 C. The bands still
  cover 500 to 625 MHz there (range_low and range_high met).
- The TDC's offset bank spreads with the passives' corner (tdc-offset-corner-spread.md). It
  reaches only +55.78 ps at ff_hot_low and steps by up to 8.87 ps at ss_cold, where the step
  from code 15 to 16 is the largest. The TDC's own rows (steps, levels, trim) hold everywhere.

The ring and div_sel items are not mended and stand in signoff/pending. The TDC keeps working at
every crossing, and its offset bank's misses belong to the open tdc_ofs_step item.

## Runs

| Block | Command | Circuit files | CPU |
|---|---|---|---|
| ring | `signoff sim benches/crossings/crossings.toml ring --corner CROSSING --at temp=T -j 1`, one a crossing | ring_osc.spice of commit fec14fa, dac6 and bias of d7bf3f9 | 454, 388, 423 and 445 CPU-s (ss_cold, ff_hot_low, ss_rc_low, ff_rc_high), user CPU of each command |
| tdc | `signoff sim benches/crossings/crossings.toml tdc --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 -j 1` | vernier_tdc.spice of a2dc4fc, benches/tdc.py of 3b559cd | 516 CPU-s for the command, 119 to 148 CPU-s a run |
| divsel | `signoff sim benches/crossings/crossings.toml divsel --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 1` | div_sel.spice of 8bc0ada, ring_osc.spice of fec14fa, outbuf.spice of 6e96e2f | 1,833 CPU-s for the command, 392 to 590 s of ngspice CPU a run |

An earlier ring run at each crossing, on ring_osc.spice of commit 1f13359, differed mainly in
mux_skew (6.82 ps at ss_cold and 5.74 ps at ff_rc_high, both missed). The ring figures above
are from the reruns on fec14fa, whose mux enables and replica loads changed.
