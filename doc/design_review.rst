Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic
only. A second reading of the plan and the specification added R2-1 to R2-4.
Each finding below was worked through a concrete case, and the plan was fixed
where the case held. No limit of the specification was eased for any of them.

Severity is high where the case stops the loop from locking or breaks a binding
row, and medium where it costs margin or CPU time.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - Band search that always ends on one side of the count of 256 can leave
       the ring 3.4 % fast (bands at 646.4 and 624.5 MHz), beyond the DAC's
       half span, so the loop rails. The other side leaves 500 ps of frame
       error, outside the SEL window.
     - high
     - Count both neighbours of the search result and keep the nearer band,
       which bounds the error to 2.2 %.
     - Logic bench cases ``straddle_625`` and ``straddle_500`` (row
       ``logic_bench``), and the cold starts of the logic bench and of the
       model bench at every corner (row ``coldstart``).
   * - DR-02
     - Without latency in the bandwidth formula, a DAC update two frames after
       the measurement puts the closed-loop bandwidth at 8.3 to 9.4 MHz for
       +50 % gain, above the 6 MHz row.
     - high
     - clk_rt retimes the code about 1.5 ns after REF and clk_ref clocks the
       logic later in the same frame, so the new code lands within the frame.
       Four fractional bits and Ki from 1/16 to 1/2.
     - The divsel bench prints ``clk_rt_delay_ns`` and ``clk_ref_after_rt_ns``
       at every corner (rows ``clk_rt_delay`` and ``clk_ref_after_rt``). The
       model bench takes the latency from its core runs at the corner (rows
       ``bw_625`` and ``bw_500``), and tests/test_model.py checks that a frame
       of added latency moves the bandwidth as the closed-form loop says.
   * - DR-03
     - inj_en rising at a random ring phase can let SEL move the mux from a low
       ring_in to a high REF input, giving an early edge or a runt into the
       starved stages and the divider.
     - high
     - div_sel accepts inj_en only while the mux inputs agree, holds the ring
       until the next REF edge and clears the divider.
     - The divsel bench enables injection at phases across a ring period and
       counts runts and early edges (rows ``arm_runts``, ``arm_early`` and
       ``arm_lead``). The loop bench enters lock through the same arming.
   * - DR-04
     - A 30 ps phase step moves the accumulator by half a code, so whether the
       DAC steps depends on sub-LSB state and the model can differ from the
       transistors by 0 or 100 % by chance.
     - high
     - Start the model from the transistor run's DAC code, accumulator and
       residue and compare edge by edge. See also R2-4.
     - The loop bench starts the frame model (model/frames.py) from the
       transistor run's DAC code, accumulator and frame error and compares
       frame by frame (row ``model_agreement``).
   * - DR-05
     - Five inverters and a single-level NAND mux give six inversions and
       latch. A two-level mux adds two untuned delays.
     - medium
     - Five starved inverting stages, the fifth being the injection mux of two
       starved tri-state inverters.
     - The ring bench runs with the mux stage in place (rows ``range_low``,
       ``range_high`` and ``band_overlap``).
   * - DR-06
     - REF stops while locked. SEL, timed from an edge that never comes, stays
       high and the ring stops, while locked stays 1.
     - high
     - SEL ends a fixed delay after it rises. A REF-activity check in the
       div_clk domain clears inj_en and locked.
     - SEL: the divsel bench stops REF low and holds it high (rows
       ``sel_width`` and ``sel_stuck``). The REF-activity check: logic bench
       cases ``reference_stopped_low``, ``reference_stuck_high`` and
       ``slow_ring_search`` (row ``logic_bench``).
   * - DR-07
     - Offset calibrated before the steps moves the zero bin by 22.5 ps at
       ss_hot when a step is trimmed from 20 to 15 ps. A sign-driven search on a
       noiseless mid-tread input stops at a bin edge.
     - high
     - Calibrate the steps first, then set ofs to the midpoint of the two codes
       at which the tied reading leaves 0.
     - The logic bench's cold starts check ofs against the plant's ideal
       code after the trims (row ``logic_bench``), and the model bench's cold
       start does so at every corner (row ``coldstart``). The loop rows ``dj``
       and ``dj_untrimmed`` print the effect of trim.
   * - DR-08
     - The full start-up sequence takes about 527,000 REF cycles, which the
       transistor loop can't simulate.
     - high
     - Preset entry through the register port loads band, DAC, trim and ofs
       and goes straight to lock.
     - The loop bench enters by preset, with the preset registers loaded at
       reset (``lock_tt``). tests/test_logic.py has a preset case. The CPU
       times are in doc/cpu_times.md.
   * - DR-09
     - Code density sees only seven bounded bins, so cell 1 keeps its untrimmed
       step and cal_fail can't see it.
     - high
     - A calibration-only arbiter at cell 1's input bounds its bin, and the
       output keeps nine levels.
     - The arbiter is in vernier_tdc. The tdc bench measures each cell's step
       directly (rows ``tdc_step_min``, ``tdc_step_max`` and ``tdc_levels``).
   * - DR-10
     - A deterministic calibration walk reads every bin as 235 or 0 at a
       residual of 5 ppm, and puts one bin's hits all in one place at 1 %.
     - medium
     - Detune the DAC 16 codes toward the band error and toggle its LSB from
       an LFSR, scaling by 8 ring periods from the band count.
     - Logic bench cases ``cold_start_625``, ``cold_start_500`` and
       ``calibration_fails``, and the model bench's cold start at every corner
       (row ``coldstart``).
   * - DR-11
     - The full ring sweep repeated in the model and loop benches costs 140 to
       280 core-minutes per run.
     - medium
     - The sweep runs only in the ring bench, in one ngspice session at 50
       steps a cycle. The loop bench measures only the bands near its target.
     - doc/cpu_times.md records every bench's CPU time and CI's wall time.
   * - DR-12
     - 180 to 300 flops at about 3.6 uW each make the logic 1.0 to 1.4 mW, not
       0.8 mW.
     - medium
     - Budget 1.4 mW, and gate the calibration and band-search counters when
       idle.
     - The band-search and calibration sequencers are clock-gated while idle
       (doc/registers.md). Their power needs the flow, which is not built yet
       (``logic_power`` and ``total_power_mw`` pending).
   * - R2-1
     - The retiming flop on clk_rt and the accumulator on clk_ref share one
       edge, so the code reaches the DAC a whole frame late (8 to 9 MHz at
       +50 % gain), and a skewed clock tree makes the latency depend on the
       corner.
     - high
     - clk_ref rises at least 1.2 ns after clk_rt at the slow corner, so the
       accumulator takes this frame's code within the same frame.
     - The divsel bench row ``clk_ref_after_rt`` at every corner. The flow's
       constraint on that path is pending with the flow.
   * - R2-2
     - The offset calibration tie sat after the START and STOP gates in one
       part of the plan and before them in another. After the gates, their
       offset is never calibrated. Before them, the STOP gate blocks REF in
       most frames and the search rails ofs.
     - high
     - The tie now sits in ring_osc ahead of both mux-branch replicas (DR-13),
       and cal_tie forces div_sel's STOP gate open. vernier_tdc has no tie of
       its own.
     - The loop bench measures the tied skew at the TDC's pins and picks the
       offset code whose zero bin is centred on it. The divsel row
       ``offset_at_out`` holds what the tie leaves at the injection point. The
       logic's tied search runs in the logic bench's and the model bench's
       cold starts.
   * - R2-3
     - A resistor-defined bias moves the ring about 8 % from 1.71 to 1.89 V,
       more than the DAC's whole span, so ordinary drift can rail the DAC and
       drop a locked lane.
     - high
     - In track, before the DAC rails, step one band and shift the accumulator
       by that band's measured step, with injection kept on. Add a model case
       that ramps supply and temperature after lock.
     - The case held for the first bias (about 11 % either way in scratch
       runs). The threshold-referenced bias (DR-15) brings it to 3.4 % at tt
       (ring row ``ring_supply_shift``). Track: logic bench cases
       ``track_ramp`` and ``opposite_steps``.
   * - R2-4
     - After a 30 ps phase step, injection alone restores the edges, so model
       and transistors agree even with the loop gain wrong by a factor of 2.
     - high
     - step_error_pct is the larger of the phase-step error and the
       frame-by-frame error while settling after a frequency step, both held
       to the same 20 % limit.
     - Loop bench: the 30 ps phase step at every corner and the frequency step
       of three codes at tt, each against the frame model started from the
       transistor run's state (row ``model_agreement``, missed, pending with
       three attempts).

Review of the first transistor loop
-----------------------------------

After the first loop was built, its netlists, benches and figures were read
block by block and short single-block decks were run at tt. The findings below
were fixed in the blocks and benches, and each fix has a row or a printed
figure. Figures are from schematic runs named in the row's bench at the three
corners (tt, ss_hot, ff_cold).

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The TDC compared REF's buffered edge with ring_in at its pins, so its
       zero sat about 25 ps from the injection point, and the tie saw neither
       mux branch.
     - high
     - START and STOP come from replicas of the mux's two branches on the same
       bias, loaded like out, through identical selectors that tie both to the
       REF path for calibration.
     - divsel row ``offset_at_out`` (-3.7, 0.3 and -2.3 ps); loop figures
       ``tied_skew_ps``, ``injected_ps`` and ``lock_code`` against
       ``expected_lock_code`` (from the free ring's band ends and the model's
       injection offset); loop row ``dj``.
   * - DR-14
     - The mux's inputs differed in slew, so REF's path to out was 18 ps
       slower than ring_in's.
     - high
     - REF reaches the mux through a starved replica of stage 4 that carries
       the same band capacitors.
     - ring row ``mux_skew``, at most 5 ps. Missed at ff_cold 125 C
       (5.45 ps), pending with five attempts.
   * - DR-15
     - The resistor-referenced bias moved the ring +-11.7 % over supply and
       left 0.70 of typical current at ss -40 C.
     - high
     - Threshold-referenced LVT bias with supply compensation and a start-up
       leg.
     - ring rows ``range_high`` (704 MHz at ss_hot -40 C) and
       ``ring_supply_shift`` (missed at ss_hot -40 C with 4.75 %, pending
       with three attempts).
   * - DR-16
     - 1:16 mirrors settled a DAC step with a 9.5 ns time constant.
     - medium-high
     - 1:4 mirrors, diodes sized for every starving gate.
     - ring row ``dac_settle`` (1.3 to 2.9 ns).
   * - DR-17
     - One DAC code moved a frame by more than the TDC's LSB.
     - high
     - DAC span 5 to 6 %, at most 1.5 ps a code.
     - ring rows ``dac_span``, ``dac_ps_code_low`` and ``dac_ps_code_high``.
       Missed (2.49 ps a code at ff_cold -40 C), pending with three attempts.
       The model bench's bandwidth rows, which carry the DAC's measured gain,
       are met at every corner.
   * - DR-18
     - The output buffer's first stage switched above mid-supply on the ring's
       slow rising edge, giving 45.5 % duty in the loop.
     - high
     - First stage set for mid-supply on the ring's own edges.
     - loop rows ``duty_low`` and ``duty_high`` (50.2 to 50.7 % at tt);
       divsel row ``outbuf_duty`` at every corner.
   * - DR-19
     - Arbiters decided on edges that the varactors distorted.
     - high
     - A restoring stage of the same polarity ahead of every arbiter on both
       lines.
     - tdc rows ``tdc_step_min`` and ``tdc_step_max`` in 10 samples at every
       corner; the arbiter cross-check on sample 1.
   * - DR-20
     - The offset bank's control nets bounced with every passing edge, and the
       bank was not monotonic.
     - high
     - Every trim and offset control net is decoupled by a MIM capacitor of
       ten times its varactor.
     - tdc rows ``tdc_ofs_monotonic`` and ``tdc_trim_monotonic``.
   * - DR-21
     - Arming near REF's edge delayed the first injected edge by 61 to 69 ps.
     - medium
     - Arm after REF and ring_in have been low for a ring half period, with
       SEL ahead of the REF path by at least a stage delay.
     - divsel rows ``arm_early`` and ``arm_lead`` at every corner.
   * - DR-22
     - The loop bench judged lock with a fixed 15 ps LSB, applied its phase
       step before injection started, and its judgement had no tests.
     - high
     - locked needs the logic's flag at every clk_ref edge of the judged
       frames, the DAC within one code, and every frame error inside the
       TDC's own -1..+1 window measured at the corner. The phase step comes
       after closure, checked from the logic's trace.
     - tests/test_loop.py; loop row ``lock_tt``.
   * - DR-23
     - The behavioural stand-ins held fixed numbers.
     - medium
     - Fit them in the bench to the corner's own measurements, and name every
       figure's run.
     - The loop bench fits the ring and divider stand-ins at ss_hot and
       ff_cold to its own runs there and prints the settling run's lock as
       ``settling_behavioural_locked``. The transistor runs beside it give
       rows ``loop_corner_counts``, ``loop_corner_sign``, ``lock``, ``dj`` and
       the duty rows.
   * - DR-24
     - The whole transistor loop at 7.17 ps a step made CI take 52 minutes.
     - high
     - The closure run at 50 steps a cycle, presets loaded at reset, a start
       two codes off, and the jitter and duty runs started near lock at
       7.17 ps in parallel.
     - doc/cpu_times.md.
   * - DR-25
     - Band capacitors off ring_in left too little range.
     - high
     - Capacitors stay on four stages, and the REF replica carries the same
       bits.
     - ring rows ``ring_range`` (2.44 to 2.91), ``band_overlap``,
       ``range_low`` and ``range_high``.
   * - DR-26
     - A track band step of 3.5 % landed near the other rail.
     - high
     - Band step at most half the DAC span.
     - ring row ``band_step`` (missed at ss_hot, 3.03 and 3.21 %, pending
       with three attempts). Track: logic bench case ``track_ramp``.
   * - DR-27
     - A 4-bit offset bank could not cover +-60 ps in 5 ps steps.
     - medium-high
     - ofs[4:0].
     - tdc rows ``tdc_ofs_range_neg``, ``tdc_ofs_range_pos`` and
       ``tdc_ofs_step`` (5.39 ps at ss_hot, pending with three attempts).
   * - DR-28
     - clk_rt and clk_ref were both 1.5 ns after REF.
     - medium
     - clk_ref at least 1.2 ns after clk_rt, timed from start so that the TDC
       has decided.
     - divsel rows ``clk_rt_delay`` and ``clk_ref_after_rt`` at every corner.
   * - DR-29
     - The whole tt loop as one serial job needed 37 to 41 minutes.
     - medium-high
     - Closure, lock count and judged frames in one run; the jitter, duty and
       untrimmed figures from short runs in parallel.
     - doc/cpu_times.md.
   * - DR-30
     - SEL outlasted the ring's next transition, so out fell about 60 ps late
       after every injected edge.
     - high
     - SEL falls as soon as both mux branches agree after the injected edge.
     - divsel rows ``sel_margin`` and ``selb_margin`` (the mux's inverted
       enable, now on a pair of equal inverters copied into the replicas), at
       least one stage delay at every corner; the loop prints each cycle's
       period deviation.


Review of the drawn TDC
-----------------------

The Vernier TDC is drawn by layout/vernier_tdc.tcl with Magic's device
generators and judged alone in signoff/vernier_tdc.toml (kind analog,
extracted for capacitance). Every bench of signoff/gemline.toml simulates its
extracted netlist, with the other blocks schematic. The script places every
device by hand in rows, one row a line, and assigns the wires inside each row's
channel to track levels from the nets its device lines name; the line nets are
pinned to mirrored levels.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DL-1
     - The first extraction loaded the start line's odd nodes with 14.8 fF of
       wiring against 12.8 fF on the stop line (doc/notes/layout-line-symmetry.md).
     - high
     - Mirrored track levels, the stop line's bank nets past its tracks, and
       grounded copies of the flop inputs over the stop line.
     - tdc rows ``tdc_step_min`` and ``tdc_step_max`` on the extracted TDC
       with ten samples at every corner, in both configurations.
   * - DL-2
     - Each extracted line node carried 5 to 12 fF of wiring, so the last
       restored edge came 1.22 ns after start at tt and none reached arbiter
       a0 within the tdc bench's frame at ss_hot
       (doc/notes/layout-latency.md).
     - high
     - Line inverters and trim banks three times wider, with the capture
       stages, clock drivers and restoring stages sized for the drawn wiring
       (doc/notes/tdc-line-drive.md).
     - the tdc bench's latency check (the last restored edge at most 1.3 ns
       after start) at every corner; tdc rows in both configurations.
   * - DL-3
     - div_sel's clk_rt came 1.03 ns after start at tt and 0.69 ns at ff_cold,
       before the extracted TDC's far arbiters had decided, and the transistor
       loop at tt locked with the TDC reading 0 for a +17 ps frame error.
     - high
     - clk_rt from nine inverters of the TDC line's own size with MOS loads,
       so that it tracks the line over the corners
       (doc/notes/divsel-retime-extracted-tdc.md).
     - loop rows ``lock``, ``loop_corner_counts`` and ``loop_corner_sign``;
       divsel rows ``clk_rt_delay`` and ``clk_ref_after_rt``; the loop bench
       prints clk_rt after start from the model bench's 625 MHz core run.
   * - DL-4
     - A trim capacitor left off its control net would shift one cell's step
       with no visible error.
     - medium
     - none needed
     - planted fault ``tdc_trim_cap_open`` in signoff/vernier_tdc.toml, caught
       by LVS.
   * - DL-5
     - The arbiter swap drawn in the schematic alone no longer reaches the
       simulated TDC once the benches take the extracted netlist.
     - medium
     - The planted fault ``tdc_arbiter_swap`` swaps cell 3's arbiter inputs in
       the layout script and the schematic alike and rebuilds the layout.
     - the fault, caught by ``tdc_levels`` (2 levels at tt on a patched copy,
       tdc bench, extracted TDC).

DRC (Magic's full rules and the kit's KLayout deck) and LVS run in
signoff/vernier_tdc.toml on every landing. The checks above were run on the
commits named in their notes; the figures of the last CI run are in the README.


Review of the landed loop, logic and flow
-----------------------------------------

A clean-clone CI run of the landed design took 130.7 minutes of wall time and
840 CPU-minutes on eight cores, past CI's limit. Its run folders were read
bench by bench, single decks were rerun after it, and the plan was reviewed
again once the fixes were written in (DR-49 to DR-53). Rows of a later change
are named here with the part that is still open, and that part stands in
signoff/pending under a key of its own.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - CI took 130.7 minutes and 840 CPU-minutes. The loop bench ran 63 to
       77 minutes a corner behind the ring and TDC runs, the drawn TDC's
       configuration ran the same 30 mismatch samples again, and 9 to 14
       processes shared eight cores for an hour.
     - high
     - The locked rows start the longest benches first, the drawn TDC's
       configuration runs nominal devices only, every simulator takes a core
       from one pool (benches/cores.py) sized by the Makefile, and each bench
       has a CPU budget.
     - doc/cpu_times.md, with the clean-clone CI runs and each bench's CPU;
       tests/test_cores.py. The clean-clone run of 6f3c140 took 29 min 10 s
       and 192 CPU-minutes; the next four took 33 min 26 s and 219, 34 min
       34 s and 235, 32 min 46 s and 221, and 37 min 8 s and 249 CPU-minutes
       as the machine's speed moved, and that of fc916c3, whose loop bench
       takes its preparation from the model bench's fit, 34 min 49 s and 234,
       and the same work within the hour after it 41 min 12 s and 278, then
       32 min 38 s and 218 (signoff/pending ``ci_time`` and ``ci_cpu``, with
       the floor by bench).
   * - DR-32
     - Runs started in lock drift at a fixed DAC code, and the model, started
       flat, counted the drift as disagreement.
     - high
     - Every step run has an unstepped twin from the same state, and the
       response is the stepped run less its twin, for transistors and model.
     - loop row ``model_agreement`` at every corner; the loop bench prints
       the twin's frame errors.
   * - DR-33
     - The injected edge moves about 1.25 times a REF step, an alternating
       echo that the frame model lacked.
     - medium-high
     - The frame model carries d[n] = 8T - Tref + inj_offset - kappa (d[n-1] -
       d_lock), with kappa fitted at each corner from a core run whose
       injected frames come at REF +-20 ps. That core run is made at the
       injected lock code that a short finder core run gives, since the echo
       fitted at the free ring's lock code, 150 ps from lock at ss_hot, was a
       third of the loop's (doc/notes/model-echo-at-lock.md).
     - the model bench prints ``kappa`` and the finder's code at every corner;
       tests/test_model.py fits a synthetic echo and checks the finder's
       plan; ``model_agreement``.
   * - DR-34
     - step_error_pct took one frame's difference against a state frame, so
       one DAC code decision 0.6 ps past a threshold could fail it.
     - medium
     - The difference of the twin-referenced responses is judged over the
       response frames, and the TDC's counts are checked apart.
     - ``model_agreement``; tests/test_loop.py checks the metric on synthetic
       responses.
   * - DR-35
     - The loop bench's model kept tt's DAC settling at every corner and left
       out the DAC delay that the model bench added.
     - high
     - One DAC arrival, ``dac_arrival()`` in model/frames.py: REF to clk_dac
       from each rate's core run plus the code register's clock-to-output
       from the model bench's arrival run, both measured at the corner. Both
       benches' models take it, the loop runs reach the DAC through the
       transistor flops, and the settling run's stand-in divider gives
       clk_dac at the measured delay (doc/notes/model-dac-arrival.md).
     - ``model_agreement``; rows ``bw_625`` and ``bw_500``; the part of a
       code still settling after its first frame is left out of the model:
       signoff/pending ``dac_tail_model``.
   * - DR-36
     - 1.2 ns from clk_rt to clk_ref leaves no room for a filter at the slow
       Liberty corner: setup -1.86 ns slow and -0.22 ns fast.
     - high
     - A bare capture register on clk_ref (word_held) for the code's
       readers, and nine registered sums that the captured code selects
       within the frame. The select's one-hot pick is decoded from tdc_q by
       one gate ahead of a register of its own (pick_held), which departs
       from a wholly bare register: the gate keeps 0.37 ns of setup slack on
       the TDC inputs at the slow Liberty corner and takes about 0.4 ns off
       the DAC word's path, which the DAC tap at ss_hot would otherwise add
       (doc/notes/logic-capture-register.md, with its equivalence runs
       against the earlier RTL). The retiming flops' clock-to-q is measured
       by the tdc bench at each corner and held at the SDC's figure.
     - flow rows ``setup_slow`` and ``setup_fast``; row ``tdc_retime_cq``;
       tests/test_sdc_rows.py checks that the SDC's assumptions are the
       rows' limits.
   * - DR-37
     - A preset entry beyond the DAC's reach rails the DAC in S_LOCK and never
       raises loss of lock.
     - high
     - The saturation rule, with the DAC at a rail, and a lock time-out of
       1,024 frames in S_LOCK too.
     - logic bench case ``preset_out_of_reach`` (a preset entry four bands
       below the nearest, +398 ps at DAC 63), which failed on the RTL of
       aea75d3 and of d5a1bf1, the commit before the fix
       (doc/notes/logic-sequencer-review.md).
   * - DR-38
     - A stop in mid-search leaves band search's registers set, so the next
       search resumes mid-way.
     - medium-high
     - The search's clock gate stays open until job, search and have_best
       are cleared.
     - logic bench case ``stop_mid_search`` (a stop at each of eight frames
       around the end of the first count at 625 MHz, then a cold start at
       500 MHz with the ring 15 % fast), which failed on the RTL of aea75d3
       and d5a1bf1; ``takeover_mid_search``
       (a preset entry during the search, then a cold start) and
       ``track_ramp_500`` (track at 500 MHz) were added beside it.
   * - DR-39
     - Recalibration ORs its first trial bit into the old trims.
     - medium
     - Pass 0 writes 1000.
     - logic bench case ``recalibration_from_trims`` (every cell preset to
       0111, then a recalibrating relock, every cell aiming at 1011), which
       failed on the RTL of aea75d3 and d5a1bf1.
   * - DR-40
     - The chip's calibration truncates to at most 15 ps while the tdc bench
       picks the code nearest 15 ps.
     - medium
     - The bench replays the RTL's four passes on its measured thresholds.
     - tests/test_tdc_cal.py runs tdc_cal in Icarus on code-density counts
       made from a recorded walk and from built walks (a step exactly at the
       target, steps out of reach) and checks that the bench's replay
       (benches/tdc.py ``chip_search``) gives the same trims; rows
       ``tdc_step_min`` and ``tdc_step_max`` with the chip's trims
       (doc/notes/tdc-chip-trim.md).
   * - DR-41
     - The drawn offset bank's wiring makes bit 4 about 4 % weak.
     - medium
     - Thermometer upper bits or decoupling sized with the extracted wiring.
     - open: row ``tdc_ofs_step``.
   * - DR-42
     - The step rows come from the restored edges, not from the arbiters'
       decisions.
     - medium
     - Thresholds read through the retimed arbiter outputs in every sample.
     - open: signoff/pending ``tdc_arbiter_thresholds``.
   * - DR-43
     - The tdc bench retimes 1.5 ns after start at every corner, and the
       arbiters' resolution time was never measured.
     - medium
     - The corner's own clk_rt, and a row on clk_rt after start against the
       TDC's latency plus its resolution time.
     - open: signoff/pending ``tdc_bench_retime``.
   * - DR-44
     - Cell 1's trim reaches only 14.55 ps in sample 8 at ff_cold.
     - medium
     - A reach row over every sample.
     - open: signoff/pending ``tdc_trim_reach``.
   * - DR-45
     - div_sel's TSPC arming flop can park near mid-supply, and a runt
       reached ring_out at ff, 1.71 V, 125 C with low passives.
     - high
     - Static regenerating samplers, a second ring_in flop, and a fine
       arming sweep.
     - open: signoff/pending ``crossing_divsel_arming`` and
       ``divsel_arming_flops``.
   * - DR-46
     - A track band step switches in about 0.3 ns and throws about -63 ps
       into one frame.
     - high
     - Slowed band-switch drivers and a band-step transient in the ring
       bench.
     - open: signoff/pending ``track_band_step``.
   * - DR-47
     - The DAC's span moves 1.8 times between corners at one gain.
     - medium
     - A full scale set per corner.
     - open: rows ``dac_span``, ``dac_ps_code_low`` and ``dac_ps_code_high``.
   * - DR-48
     - The behavioural settling run at ss_hot swung +17.6 and -21.4 ps where
       the transistor frames stayed within -9.7 to -15.6 ps.
     - medium
     - The stand-ins are checked against the transistor ring on the same DAC
       step at the corner, and the settling run's frame errors are printed
       beside the transistor frames'. The datasheet states the reference
       jitter assumed. Most of the swing came from the stand-in divider,
       whose injected edge landed on the first time point after REF's
       crossing; it now follows REF through an analog delay line
       (doc/notes/loop-settling-ff-cold.md). The stand-in ring's current
       now passes a lag fitted to the transistor ring's DAC step at the
       corner, and the check is printed again with it; a stand-in TDC was
       tried there and dropped (doc/notes/loop-prep-from-model.md).
     - the loop bench's prints at ss_hot and ff_cold; row ``lock`` at
       ff_cold; doc/datasheet.md.
   * - DR-49
     - Slowed binary band switches leave the ring many units light during a
       carry.
     - high
     - Track moves a separate unary bank, one unit a step.
     - open: signoff/pending ``track_band_step``.
   * - DR-50
     - The DAC word's timing exists only in gates that no loop run contains.
     - high
     - dac and band registered in kit flops at the DAC (spice/code_reg.spice)
       on clk_dac, a tap of div_sel's clk_ref chain; the SDC times the
       logic's dac and band outputs to the tap of each Liberty corner's own
       analog corner.
     - rows ``dac_clock_slow`` and ``dac_clock_fast`` (the tap at ss_hot and
       ff_cold, at least the SDC's figures), ``dac_arrival`` (printed); the
       loop runs carry the flops as transistors
       (doc/notes/divsel-dac-clock.md, doc/notes/model-dac-arrival.md).
   * - DR-51
     - Static arming flops are too slow to launch SEL inside ring_in's low
       half.
     - high
     - The flops make an armed signal a cycle early and the tracked starved
       delay launches SEL.
     - open: signoff/pending ``divsel_arming_flops``.
   * - DR-52
     - At the plan's own targets CI already cost about 200 CPU-minutes, and
       the DAC fault reruns the model bench at three corners.
     - medium-high
     - Every run costed in one table, one twin for both tt steps, and a cheap
       model bench.
     - doc/cpu_times.md. The model bench's block runs go at once on the
       free cores, and in a signoff run the loop bench reads the model
       bench's fit at its corner instead of making the same block runs again.
       Its core runs at a step shown to agree keep it at 5 to 9 CPU-minutes a
       corner, over its budget of 4.
   * - DR-53
     - Two closed loops quantise on their own, so one flipped code decision
       leaves a 25 % difference that the twin does not cancel.
     - medium
     - The model's filter is driven by the transistors' recorded TDC codes;
       the model's own closed-loop codes are compared apart.
     - ``model_agreement``; the loop bench prints ``code_differences``.
   * - DR-54
     - The model took its bandwidth at the trims nearest 15 ps and a DAC curve
       fitted across the range, so the fast corner passed 6 MHz unseen.
     - high
     - The chip's trims, a ring-alone slope about the lock code, Ki reset 3/16.
     - rows ``bw_625``, ``bw_500`` (doc/notes/model-bandwidth-chip-trim.md).
   * - DR-55
     - With injection off div_sel passed the divider's eighth-cycle edge, so
       the step calibration's walk spanned the frame, not one ring period.
     - high
     - A REF window latch, cwe, passes the first ring edge after REF.
     - rows ``stepcal_open``, ``stepcal_close``, ``stepcal_stop_faults``,
       ``coldstart`` (doc/notes/divsel-stepcal-stop.md).
