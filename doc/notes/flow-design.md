# mdll_ctrl in the stock OpenROAD flow

flow/run.sh runs the kit's stock OpenROAD flow (sky130hd) on mdll_ctrl out of
tree, with every result under build/flow/. Yosys reads the RTL through
read_slang with SKY130_CELLS defined, so the four clock gates become the kit's
sky130_fd_sc_hd__dlclkp_1. The flow repairs against two Liberty corners at
once:

| Corner | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | repair, setup_slow and hold_slow |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | repair, setup_fast and hold_fast |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | synthesis, power_mw |

The kit has no view at 1.71 V and 125 C, so the slow corner takes the 1.60 V,
100 C view, which is slower than ss_hot.

## Settings

- `ADDER_MAP_FILE` is empty, so ABC builds the adders from gates. The kit's
  full adder takes about 1 ns at the slow corner, and the mapped ripple chains
  were the slowest way through the filter (see flow-tdc-code-path.md).
- `SKIP_CTS_REPAIR_TIMING` is set and flow/post_cts.tcl reads the SDC again
  once the tree is built, then repairs and legalises. The register port's
  budgets are counted from the mean clock arrival at the registers, which
  only exists after the tree.
- The floorplan's repair, the last gasp and the repair after global routing
  are skipped, and `HOLD_SLACK_MARGIN` is 0.3 ns to cover the step from
  placement to route parasitics. See flow-cpu.md for what they cost, and
  flow-dac-tap.md for why 0.15 ns was too little.
- `CORE_UTILIZATION` 40 and `PLACE_DENSITY` 0.6. At 30 and 0.5 the detailed
  router needed more time, not less.
- flow/fastroute.tcl lowers met1's capacity in global routing to a fifth
  (adjustment 0.8, the other layers 0.2), and placement pads every cell by two
  sites in global and one in detailed placement. The detailed router's first
  pass then starts from fewer met1 shorts, and pin access finds its points
  faster (flow-route-cpu.md).

## Constraints

The SDC (flow/mdll_ctrl.sdc) is the one that the flow bench times with.

| Item | Constraint | Reference |
|---|---|---|
| clk_ref | 12.8 ns clock on its port | |
| div_clk | 6.4 ns clock on its port, a ring at 1250 MHz | |
| uncertainty | 0.1 ns setup, 0.05 ns hold | |
| derate | 0.95 early, 1.05 late, cells and nets | |
| tdc_q, tdc_cal | input delay 12.8 - rt_to_ref + retime_cq max, 9.6 ns min | clk_ref at the pin |
| band, dac | output delay 12.8 - dac_tap + dac_setup max, 0 min, dac_tap of the session's corner | clk_ref at the pin |
| trim, ofs, inj_en, cal_tie | output delay 8.8 ns max, 0 min | clk_ref at the pin |
| rst_n, rate_sel, reg_addr, reg_wdata, reg_we | input delay 4.0 ns max, 0 min | mean arrival of clk_ref |
| reg_rdata, locked, cal_fail | output delay 4.0 ns max, 0 min | mean arrival of clk_ref |
| ref_lost | output delay 4.0 ns max, 0 min | mean arrival of div_clk |
| clk_ref to div_clk | max delay 6.4 ns without clock latency, no hold check | |
| div_clk to clk_ref | max delay 12.8 ns without clock latency, no hold check | |

The SDC names the figures that come from other blocks once, at its top:

| Variable | Value (ns) | Meaning |
|---|---|---|
| rt_to_ref | 1.2 | clk_rt to clk_ref at this pin, least over corners |
| retime_cq | 0.45 | the TDC retiming flop's clock-to-q, worst over corners |
| dac_tap_slow | 4.3 | clk_ref at this pin to the REF-buffer tap that clocks the DAC's flops, least at ss_hot |
| dac_tap_fast | 1.9 | the same tap, least at ff_cold |
| dac_setup | 0.3 | setup of sky130_fd_sc_hd__dfxtp_1 at the slow Liberty corner |
| div_period | 6.4 | div_clk with the ring at 1250 MHz |

clk_rt gets no clock, because it clocks no register in mdll_ctrl. The TDC's
retiming flop launches tdc_q on it outside the block, and clk_ref follows it
by rt_to_ref at least and 3.2 ns at most, so with retime_cq the code arrives
0.75 ns before clk_ref at the pin. Only the capture registers take it, the
filter's select through one gate (logic-capture-register.md). The dac and band words are taken by kit flops
at the DAC on a tap of div_sel's REF buffer, so they must settle dac_setup
before dac_tap. Each Liberty corner is timed against the tap at its own
analog corner, which the bench's timing sessions choose through
dac_tap_corner (flow-dac-tap.md). The other
analog codes and enables count from clk_ref at the pin as well and must be
out within 4 ns, the first third of the frame.

div_clk is timed at the fastest ring that band search can select. The ring
bench measured at most 1186.3 MHz over all bands, codes and corners, which
needs a div_clk period of 6.74 ns, and the SDC takes a ring at 1250 MHz.

Every crossing between clk_ref and div_clk passes a two-stage synchroniser,
a Gray count, or the frequency counter's count, which clk_ref reads only
after its window has closed and the div_clk side has stopped.

## Bench

benches/flow.py runs flow/run.sh from scratch and then reads the final
layout (6_final.odb) in its own OpenROAD sessions:

- violations is the count of the detailed router's final DRC report plus the
  net and pin violations of check_antennas and OpenSTA's counts of pins past
  their max slew, capacitance and fanout at both Liberty corners
  (flow-route-violations.md).
- Each corner is timed alone, with its Liberty only, parasitics extracted
  again with the platform's OpenRCX rules, and the committed SDC.
- power_mw is read at the typical corner. The switching activity comes from
  a VCD of the logic bench's lock_and_track case (preset entry, lock, and
  track through a band step, about 1,440 frames), annotated on the inputs and
  on every register output whose name matches a signal in the VCD. Without
  the VCD the bench fails.
- flops and flops_clocked_in_lock count the registers of the final layout
  and those whose clock runs after the case first locks
  (flow-logic-power-gating.md).

A missing or unreadable report stops the bench with an error. Two bench runs
into the same folder take turns, because a second run wipes the folder that
the first one is routing in.

## Results

| Figure | Third run, first filter | Fifth run, look-ahead filter |
|---|---|---|
| violations | 0 | 0 |
| setup_slack_slow_ns | -8.365 | -1.860 |
| hold_slack_slow_ns | 0.429 | 0.530 |
| setup_slack_fast_ns | -2.247 | -0.223 |
| hold_slack_fast_ns | 0.111 | 0.142 |
| power_mw | 1.732 | 1.899 |
| worst setup not from the TDC, slow (ns) | -0.798 | -0.061 |
| worst setup not from the TDC, fast (ns) | 2.441 | 2.556 |
| flow CPU (minutes) | 34.2 | 42.6 |
| flow wall time (minutes) | 19.5 | 23.7 |

Both are flow bench runs through `signoff sim` (logic flow, layout). The
third ran the flow of commit 974acb8 on the RTL before commit 47c8e0c, from
the scratch configuration build/scratch/flow/flow.toml. The fifth ran the
flow of commit aefe3ff on the look-ahead filter of commit 47c8e0c, from
signoff/gemline.toml. The setup rows fail on the TDC code's paths
(flow-tdc-code-path.md).

In the fifth run the only other path that misses is the state register
through the DAC's select to dac[5], by 0.06 ns against its 4 ns budget at
slow. In the third run the step calibration's weighting (hits times 25 or
125) and its compare also missed at slow, by up to 0.80 ns from rate_sel and
0.42 ns from calibration.current_cell. Those are ripple chains of 9 to 10
majority gates at about 0.66 ns each, and they met in the fifth run, so they
need watching rather than a change.

With the capture register and the DAC tap, the flow bench at commit c303ca8
(build/sim/flow4, 17.2 CPU-minutes of the `signoff sim` call, 9.7 minutes of
wall time for the flow) met every row: no violation, setup 0.184 ns and hold
0.158 ns at slow, setup 0.620 ns and hold 0.120 ns at fast, and 2.189 mW.
flow-dac-tap.md gives the runs that led there.
