Design review
=============

The lane plan was reviewed before design work by reviewers who had only the specification, the plan and the
locked limits. They worked concrete cases through it by reading and arithmetic; nothing was simulated in the
review. Each fault they could show is listed below with its severity, the fix now in the design, and the test or
run that covers it. A second reading of the plan added the cases in the second table, and the review of the
first lane, which read the landed circuits, benches and model and one sign-off run, added the third, and the
review of the signed-off lane, which ran it at the crossings of its ranges and timed its CI, the fourth. "Pending"
names the part that will bring the test; every pending item is also listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A lane run of 1,000 MOS devices at 2.3 CPU s a bit takes about 33 minutes, past the 30-minute run limit,
       and CI takes about 155 minutes on 2 cores.
     - blocking
     - About 800 MOS devices, at most 2 CPU s a bit at a 20 ps maximum step, about 340 simulated bits,
       ``minutes = 60`` on the lane benches.
     - The lane bench prints ``cpu_s_per_bit`` and ``mos_devices`` (bench lane_long, every CI run); the
       datasheet keeps the figure of the typical run.
   * - 2
     - The operating point charges the 100 nF coupling capacitors to the first bit, so isolated ones arrive
       at 0 mV and half the bits fail.
     - blocking
     - The bench transmitter holds zero differential through the operating point and starts its bits after it.
     - The lane bench prints ``pad_offset_mv``, the mean pad differential before counting less the linear
       prediction from the sent bits; ``tests/test_lane.py`` checks the measure against a known baseline shift.
   * - 3
     - No configuration judges DRC, LVS or extraction of the drawn dfe_half, so the planted layout fault has no
       check to fail.
     - blocking
     - ``signoff/dfe_half.toml`` of kind analog includes the locked tap-1 row; dfe_half is listed with its
       layout and its extraction in both configurations.
     - ``signoff run signoff/dfe_half.toml`` in every CI run: drc, lvs, pex, and the tap1 bench at tt, ss and
       ff on the extracted block. The planted fault ``dfe_half_open`` (a via left out of the layout script)
       fails its lvs.
   * - 4
     - Unused tap current dumped to vdd moves the load current with the code, leaving 0.64 V at the slicer
       input at ss.
     - serious
     - The unused part of each tap current is steered equally into both loads.
     - Bench blocks prints ``summer_cm_taps_0_v`` and ``summer_cm_taps_full_v`` at
       every corner, ss included; the project's row ``summer_headroom`` holds the full-code figure to 0.84 V.
   * - 5
     - Offsets trimmed at the reset CTLE code move by 11 to 17 mV at the trained code, and recalibration with
       live taps stops at its first code.
     - serious
     - Calibration is repeated at the trained CTLE code with taps and thr forced to zero, then adaptation again.
     - Case ``ctle_offsets`` of the logic bench: offsets that move with the CTLE and tap-1 codes; after training
       every residual at the trained CTLE code is within one trim step plus 1 mV (``logic_failures``).
   * - 6
     - A slow passive duty detector saturates from a static start, recovers in 135 to 230 ns and leaves 3.4% of
       error.
     - serious
     - Type-1 loop: a 5 to 10 ns detector into a PMOS-input integrating OTA, held preset until its own clock's
       second rise after en.
     - Bench dcc, rx_lane's clock path from en at 45% and 55% (``dcc_settling``, ``dcc_settling_lane``,
       ``duty_error_corners``); the lane bench prints ``dcc_settling_ns`` from en.
   * - 7
     - A 6-bit signed trim sized at ss covers only 33 mV at ff.
     - serious
     - 7-bit sign-magnitude trim, sized for +/-48 mV at ff and at most 1.6 mV a step at ss.
     - ``trim_range`` at every corner; bench slicer prints ``trim_step_mv``.
   * - 8
     - A shunt short at the CTLE input cannot silence a line driven from 100 ohm and leaves +/-67 mV of live
       data.
     - serious
     - Series switches between the pads and the CTLE gates, opened by cal, with the gates tied to vcm.
     - Bench ctle prints ``feedthrough_cal_mv``.
   * - 9
     - Every demux captures at clk rising plus a divider delay, where the even SR latches change, so even bits
       are captured old or new.
     - serious
     - Each half retimes on the edge opposite its slicer; bit order in a table; the lane compares bits in the
       logic's order, searching only the latency.
     - The lane bench prints the setup and hold margins of each demux stage (``retime``, ``div2``, ``div4``,
       ``word``) at every corner it runs, ss and ff included, and counts errors in the logic's bit order.
   * - 10
     - With vcm at 0.7 vdd and 200 mV a side, the low CTLE input puts its tail in triode.
     - serious
     - vcm near 0.78 vdd; the CTLE input range holds at vcm +/- 200 mV.
     - Bench ctle prints ``sat_margin_top_mv`` and ``sat_margin_bottom_mv`` at both input extremes.
   * - 11
     - Calibration starts 0.8 us after power-up, while the coupling capacitors are still charging.
     - serious
     - The sequencer waits for the input common mode, with its own time-out (see case 1 of the second table
       for the length of the wait).
     - Case ``sequencer_waits`` of the logic bench checks that the reset value waits at least
       ``cm_wait_words()`` words and that every time-out ends in the fail state with its code.
   * - 12
     - A fault that stops a clock or closes the eye voids the run, and a signed residual fails a lone maximum.
     - serious
     - Every bench prints its figures when the circuit fails, as magnitudes where a worst is judged.
     - ``tests/test_lane.py`` runs the lane figures on a stopped lane; each [[fault]] entry turns a printed
       figure into a miss (the dcc detector swap fails ``duty_error_corners``, the summer's tap-1 polarity
       fails ``tap1_polarity``, and ``margin_long`` at 0 UI with it in the CI run of 4a7f008, where that was
       its row; the inverted tap-1 update fails ``logic_failures``); a training that ends in the fail state
       prints its status and a margin of 0 UI.
   * - 13
     - With 6 dB of peaking on a skin-dominated cable, the residual ISI beyond two taps leaves 0.097 UI of
       timing margin.
     - serious
     - Top code designed for 8 dB at ss; a horizontal budget from peak-distortion analysis.
     - ``margin_long`` (bench lane_long) and ``ctle_peaking_top`` (bench ctle).
   * - 14
     - Driving cursor 3 to zero pins the CTLE at its top code on the short channel too.
     - minor
     - A dead zone on the CTLE accumulator.
     - Case ``short_channel`` of the logic bench: trained, CTLE code at most 3, margin at least 0.15 UI.
   * - 15
     - The duty detector cannot see skew between clk and clkb.
     - minor
     - Duty error is defined and measured as the spacing of clk and clkb rising edges against half a period.
     - Bench dcc (``duty_error_pct``) and the lane bench (``duty_error_pct``) measure the spacing.
   * - 16
     - The tap-1 loop runs from one half's slicer to the other half's summer, so the drawn half alone does not
       hold its critical wire.
     - minor
     - dfe_half is drawn once and placed twice, mirrored, with d1p, d1n, qp and qn on its right edge; the
       top keeps an estimated load for the crossing.
     - Bench tap1 of ``signoff/dfe_half.toml``: two extracted dfe_half wired as in the lane, with the crossing
       wires that rx_lane estimates (row ``tap1_loop``, every corner). The schematic row of the project's own
       was removed once the extracted block met it.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The common-mode charge of the two 100 nF capacitors runs through the vcm divider (about 620 ohm at its
       tap), a time constant near 130 us, so a 50 us wait starts calibration on a CTLE that is still off.
     - serious
     - The sequencer's default wait is at least five time constants, from the divider's worst-case resistance
       (rppd wcs) and 200 nF.
     - ``tests/test_logic.py`` holds the reset value of CM_WAIT (57,472 words) to ``cm_wait_words()`` (57,437
       words: 710 ohm at ss from an ngspice operating point of rx_term, and the transmitter's 25 ohm);
       case ``sequencer_waits`` of the logic bench times the wait.
   * - 2
     - The margin rows took the duty error of a run without mismatch, so a part with 1.9% error passed with an
       odd margin of about 0.12 UI.
     - serious
     - The model applies the 2% limit of the duty error as the full spacing error between even and odd
       samples (0.04 UI), until the dcc mismatch run gives a larger worst.
     - ``margin_long`` (bench lane_long) and ``margin_short`` (bench blocks); ``tests/test_model.py`` checks that the margin loses
       exactly the spacing error.
   * - 3
     - Nothing fixes the timing of the demux outputs against word_clk, so the logic's flops could sample while q
       changes.
     - serious
     - word_clk toggles on falling clk_div4 while q changes after rising clk_div4, so the logic samples midway.
     - The lane bench prints ``word_setup_ps`` and ``word_hold_ps`` (latest and earliest q transitions against
       word_clk) at every corner, held to 1 ns by the project's rows ``word_capture_setup`` and
       ``word_capture_hold``; the worst of them are the demux inputs' maximum and minimum input delays in
       ``flow/rx_ctrl.sdc``, against both edges, which the flow bench times at the slow and fast corners
       (rows ``flow_setup_slack`` and ``flow_hold_slack``).
   * - 4
     - A single clk_div2 retimes both halves, whose retimed data change 800 ps apart, so one half is sampled
       as it changes.
     - serious
     - A second retiming latch, transparent while clk is low, in every demux4; the odd half's first latch is
       clocked by clkb, so both halves change after clk falling and clk_div2 samples them mid-bit.
     - The lane bench prints ``div2_setup_ps`` and ``div2_hold_ps`` at every corner, held to 150 ps by the
       project's rows ``demux_div2_setup`` and ``demux_div2_hold``.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The timing margin re-chose the DFE codes at every phase of its sweep, so the long channel's 0.41 UI was
       0.22 UI with the codes held, and the sampling instant sat 60 to 68 ps before the centre of the
       fixed-code eye.
     - serious
     - The margin holds every trained code while only the phase moves; the sampling instant is the phase
       farthest from both edges of that eye, and the margin is that distance less Q times the jitter and the
       duty spacing. The lane samples there.
     - ``tests/test_model.py`` on an asymmetric triangular pulse whose fixed-code edges are known;
       ``margin_long`` and ``margin_short`` on the codes that rx_ctrl trains on the model (benches lane_long and
       blocks).
   * - 18
     - The error slicers' threshold reached 159 mV at code 31 at tt (118 at ss), under the main cursor of
       either channel, so dlev pinned at 31 and SS-LMS got no information.
     - blocking for training
     - Five binary-weighted threshold legs beside the input device on the StrongARM's own tail, switched by
       the thr bits, with a matched dummy on the other side. This differs from the plan's mirrored DAC: a
       current mirrored from the bias changed its threshold twice over from ff to ss and stopped the slicer
       above 60 uA at ss, while a share of the slicer's own current tracks the pair.
     - The project's row ``thr_headroom`` (bench blocks, every corner): the threshold at code 31, measured at
       the summer's own output common mode, over the largest pulse peak at the slicer input of either channel
       and any CTLE code, at least 1.2; the logic bench's long and short cases adapt dlev inside the range.
   * - 19
     - The results table gave ss and ff figures of nominal runs as worst of 20 mismatch samples.
     - minor
     - Every figure names its run; nominal ss and ff figures are labelled nominal, and only the tt column of
       a mismatch row says worst of 20 samples.
     - The README's results table, written by ``make results`` (``abateslicer.results``) from the run's
       values, heads the ss and ff columns nominal and marks a sampled figure as the worst of its samples
       (``tests/test_results.py``); the datasheet names the run of each figure.
   * - 20
     - The summer's largest tap-1 DAC source had -1.6 mV of saturation margin at ss with the pads at vcm +/-
       200 mV and the taps at code 0 (the lowest bit had -13.1 mV).
     - minor
     - The mirror runs at half its current density (vdsat 0.20 V at ss) and the one-unit dump switches are
       wider.
     - Bench blocks prints ``summer_tail_margin_mv``, ``summer_pair_margin_mv`` and ``summer_dac_margin_mv`` at
       every corner, over pads at vcm +/- 200 mV and CTLE and tap codes at both ends; the project's rows
       ``summer_tail_saturation``, ``summer_pair_saturation`` and ``summer_dac_saturation`` hold them above 0.

Review of the signed-off lane
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - At ss devices, 1.14 V and -40 C the summer's dumped DAC sources were in triode (-26.5 mV) and the
       threshold reached 1.147 times the largest main cursor (1.183 at ss with bcs passives); at ff devices,
       1.14 V and 125 C the CTLE input pair was in triode (-11.2 and -35.7 mV) with the pads at vcm +/- 200 mV.
     - serious
     - Each dump switch is driven by the complement of its tap bit from a minimum inverter, and vref is gone;
       the threshold legs and their dummy are 0.39 um wide; the CTLE tails are 18 times their diode and vcm is
       0.76 vdd. dfe_half is redrawn with the new summer and slicer.
     - ``make crossed`` at the five crossings, recorded in the datasheet; the project's rows
       ``ctle_saturation_top`` and ``ctle_saturation_bottom`` (bench ctle, every corner) beside
       ``summer_dac_saturation`` and ``thr_headroom`` (bench blocks, every corner).
   * - 22
     - The lane cost 2.2 to 2.5 CPU s a bit in CI against 1.0 to 1.25 for the first lane, and CI took 3,187 to
       3,223 s against its 30 minutes.
     - serious
     - The time points and Newton iterations a bit are those of the first lane; the rise came from the
       extraction's unmerged edge fingers (127 devices a half against 89), from a slower host, and from more
       processes than cores in CI. The merge joins every finger, the lane stops 12 ns after its counted bits,
       blocks and lanes run only the decks whose figures they print and share those that they both need in a
       sign-off run, a lane's block decks run at once, ``make test`` starts the ORFS build of rx_ctrl beside the
       sign-off runs (signoff starts the flow bench late, in the order of the locked rows), detailed routing
       takes half its CPU time with Metal2 kept freer, and the unit tests and both configurations run side by
       side. Finding 35 removed the shared decks and the early ORFS build again.
     - The lane benches print ``cpu_s_per_bit``, ``time_points_per_bit``, ``iterations_per_bit`` and
       ``cpu_ms_per_iteration``; ``.ci/run`` prints its wall and CPU time; both are in the datasheet.
   * - 23
     - demux4's first slave node sat 100 to 120 mV above vdd while it held a one, and about 20 other latch
       nodes of demux4 and clkdiv did the same, at every corner.
     - minor
     - Every demux4 clock device is the narrowest that its latch allows, each node is loaded by the next
       latch's wider data devices, and clkdiv's clock devices are no wider than their data devices.
     - The lane benches and the retime bench print ``latch_excursion_mv``, the largest level that any latch
       node holds beyond a rail for 400 ps, held to 50 mV by the project's rows ``latch_excursion`` (lane_long,
       every corner) and ``latch_excursion_retime`` (retime, every corner).
   * - 24
     - retime_margin ran its 20 mismatch samples at tt only; at ss under mismatch the first 1:2 setup fell to
       127.5 ps, and the wider pull-up that mended it cut the ff race to 41.8 ps.
     - minor
     - Each master of demux4 opens on clocks delayed by two small inverters after its slave closes, so the race
       rests on those inverters and the masters' data devices are short.
     - The project's rows ``retime_margin`` (20 samples at tt) and ``retime_margin_corners`` (tt, ss and ff,
       nominal); 20 samples at ss and at ff outside CI, recorded in the datasheet.

Review of the CDR mode
----------------------

The sections Range and CDR mode of the plan were read by a reviewer who had no part in them, with the
specification, the plan, the earlier findings and the lane's measured figures, by reading and arithmetic
only. The plan carries each fix. The CDR loop in rx_ctrl is not built yet, so the rows that name it are
pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The long channel at ss has 80 ps above the 0.15 UI limit, and 25 ps interpolator steps (37.5 ps at the
       step limit) take 75 to 112 ps of it in placement and dither.
     - blocking for the CDR mode
     - A 7-bit interpolator, 128 codes a period and 12.5 ps a step; the CDR's excursion is taken off the
       margin as its peak, and only the 2 ps of random jitter is multiplied by Q.
     - The project's rows ``pi_step_max``, ``pi_step_min``, ``pi_monotonic``, ``pi_inl`` and ``pi_duty``
       (bench pi, every code at tt, ss and ff with the bench clock at 45%; ``make pi-duty55`` at 55%);
       ``margin_long`` and ``margin_short`` at the interpolator code nearest the eye centre, every corner. The
       +/-300 ppm case of the logic bench comes with the CDR loop and is not built.
   * - 26
     - A delay line made 20% short at ss starts at 667 to 810 ps at ff, inside the high time of a 55% input,
       and a detector that pairs a line edge with its own launching edge holds it at its stop.
     - serious
     - While en is low the control holds the shortest delay; after en the detector ignores the first input
       edge and compares each line edge with the input edge one period after its launching edge.
     - Bench qgen from en at tt, ss and ff with the input at 45% and 55%, printing the locked delay, the four
       spacings and the time to lock, held by the project's rows ``qgen_spacing`` (400 +/- 10 ps) and
       ``qgen_lock`` (1 us).
   * - 27
     - The CPU budget assumed 1.2 s a bit for about 1,100 devices, cheaper per device than anything measured.
     - serious
     - The budget is rebuilt from the measured cost; the code-stepping lane and the interpolator sweep at 55%
       are make targets; the lane transient takes a 40 ps maximum step. The sweep's decks were shared by the
       benches of a sign-off run until finding 35 removed the sharing.
     - CI's wall and CPU time and the lane's CPU s a bit alone and in CI, in the datasheet.
   * - 28
     - The section Range read as if the threshold legs were already sized for the slow, cold crossing.
     - serious
     - The section states the mends as required, with the DAC sources and threshold legs sized at that
       crossing and the benches printing both figures there.
     - ``make crossed`` at ss, 1.14 V, -40 C, recorded in the datasheet (finding 21).
   * - 29
     - The plan's sequencer table gave a common-mode wait of 50 us while the design waits 57,472 words (735 us).
     - minor
     - The plan now gives the design's default, five time constants of the coupling capacitors through
       rx_term's worst resistance; the design was right.
     - The logic bench's case ``sequencer_waits``, which counts the words of the common-mode wait against
       the register's default and five time constants; ``tests/test_logic.py`` checks the default.

Review of the interpolated clock path
-------------------------------------

The clock path of the CDR mode (qgen, two interpolators, the second dcc, the edge slicers and their demux) was
read by a reviewer who had no part in it, with one clean-clone CI run of the landed lane, its waveforms and run
folders, by reading and arithmetic only; the last two findings came from runs of the qgen and pi benches at the
crossings. A row whose fix is not built yet says so in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The lane cannot leave reset under its own logic: while en is low, qgen holds its shortest delay, the
       interpolator's half-period latches never set at ss, clk stays still and word_clk never runs, and en comes
       from a sequencer that advances only on word_clk.
     - blocking
     - qgen and both interpolators run from the lane's reset release, and en enables only the two duty-cycle
       loops.
     - Not built yet. Planned: a start-up bench at tt, ss and ff that counts word_clk edges from the
       transistors with en low, held by a row of the project's own.
   * - 31
     - Code changes launched on word_clk reach each interpolator at a fixed point of its strobe; within about
       50 ps of the strobe's closing at a corner every step there is held mixed for a period.
     - blocking for the CDR
     - Capture latches that close as the interpolator's own strobe falls, and blend latches that load the
       decoded code half a period later, clocked from one inverter chain, so the pin timing no longer matters.
       The blend counts down in the odd quadrants, so at a carry only the unit moves, and each bit's new switch
       closes before its old one opens.
     - The pi bench's change time, which slides 12.5 ps a code along the output period, at tt, ss and ff in CI
       (rows ``pi_step_max``, ``pi_step_min``, ``pi_monotonic``, ``pi_inl`` and ``pi_duty``) and at 55% in
       ``make pi-duty55``; ``make pi-carry`` and ``make lane-stepped`` (datasheet, Code changes).
   * - 32
     - The model and the transistors disagree on where the edge slicers sample (55.0, 63.1 and 27.9% of
       transitions early in lane_long against 10.9, 32.8 and 45.3% from the model).
     - serious
     - The model's edge response from the CTLE output loaded as in the lane.
     - Not built yet. The lanes print both shares (``edge_early_share_pct``, ``edge_early_share_model_pct``).
   * - 33
     - The lane script reads the edge bits in whichever of two orders agrees best with the sent bits, so a
       swapped edge demux wiring would pass.
     - serious
     - One order, the datasheet's, in the lane script and the logic.
     - Not built yet.
   * - 34
     - ff binds the CDR's margin: the long channel's margin at the eye centre is 0.215 UI there, and the
       sign-sign CTLE adaptation stops several codes short of the best.
     - serious
     - CTLE adaptation that trains the long channel to within one code of its best margin.
     - Not built yet. ``margin_centre_long_ui`` is printed by the blocks and lane benches.
   * - 35
     - Benches shared results through a store in the sign-off run's folder, and the flow bench timed a build
       that ``make test`` started outside signoff and reused by a hash of its inputs.
     - serious
     - No store and no reuse: each bench simulates, trains and builds what it reports, in its own folder. The
       flow bench builds rx_ctrl in its own folder in every run, and the lock's order starts it first. The
       interpolator sweep settles 75.2 ns instead of 129.6 ns, with the dcc's loop starting only once qgen has
       locked, and the pi bench sweeps every code in three decks that each lead in with four codes and meet on a
       code that both read.
     - CI's wall and CPU time and the CPU of each bench, in the datasheet's section Simulation cost.
   * - 36
     - qgen's fourth spacing misses its row at ss devices with bcs passives (1.14 V, 125 C), a crossing that no
       bench runs, and ``make crossed`` runs neither qgen nor pi.
     - minor
     - qgen's dummy load on ph360 is a pair of gates held in depletion, within 4% of 40 fF at every corner;
       qgen and pi in ``make crossed``.
     - ``make crossed-qgen`` and ``make crossed-pi``, recorded in the datasheet (Crossed corners).
   * - 37
     - The interpolator stops loading codes at two crossings of ss devices, because the latch pulse rests on a
       race between a weak pull-down and a nand threshold.
     - blocking for the CDR
     - Clocks of the code path from one chain of full-size gates on the interpolator's own output, with no
       pulse from a weak device.
     - ``make crossed-pi`` at ss devices with bcs passives and at ss devices, 1.14 V, -40 C, recorded in the
       datasheet (Crossed corners): every code loads at both. At ss devices and -40 C the step after a carry
       into bit 3 misses ``pi_step_max`` and ``pi_step_min``, and the item is in ``signoff/pending``.
   * - \-
     - One en started qgen and both dcc loops; each integrator wound up while qgen locked, and clk settled 48 to
       53 ns after en at tt.
     - serious
     - Each loop starts on its clk's second rise; qgen presets 0.61 vdd.
     - ``dcc_settling_lane`` (bench dcc).

Review of the planned fixes
---------------------------

The fixes planned for findings 30 to 37 were read by one more reviewer, by reading and arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A second code stage does not make a binary code safe: inside the first stage's aperture each bit
       resolves on its own, so a carry can load a code far from both.
     - blocking for the CDR
     - rx_ctrl drives both codes in Gray code, one step a word at most in every mode; each interpolator decodes
       the captured Gray code before the stage that loads the blend, and its blend counts down in the odd
       quadrants, so that a carry changes one steering bit and moves only the unit. The interpolator side is
       built; rx_ctrl's Gray code output comes with the CDR loop.
     - ``make pi-carry``: both interpolators across every carry with the pin change swept over one clk period
       in 25 ps steps at tt, ss and ff (datasheet, Code changes). Every clk rise lies within 3.5 ps of the old
       or the new code's phase at all three corners, with no lost edge.
   * - 39
     - The planned code-stepping run swept the pin delay in steps of one clk period, so every point met the
       strobe at the same place.
     - serious
     - The pin delay swept over one clk period in steps of 25 ps or less across all four carries of both
       interpolators; the stepped lane at the worst delay.
     - ``make pi-carry`` and ``make lane-stepped`` at the worst delay found, recorded in the datasheet.
   * - 40
     - The loop's latency is about two words in the lane and one in the model.
     - serious
     - The clock path's latency measured at tt, ss and ff, and the word model applying each code at it.
     - The latency from a pin change to the moved clk edge, from ``make pi-carry``, in the datasheet (Clock
       path). The word model's use of it comes with the CDR loop.
   * - 41
     - A bang-bang loop settles on the median crossing, not the mean.
     - serious
     - The crossing compared as the median, with the lane's early share bracketed by the model's one step
       either side.
     - Not built yet.
   * - 42
     - The work orders contradicted the plan (qgen enabled by the sequencer, the sweep holding each code for
       fewer periods, a start-up bench outside CI's budget).
     - minor
     - The orders reissued; only the sweep's settling is cut, and each code now keeps four periods, one more
       than before, for the latency of the second code stage.
     - The sweep's settling and periods in ``abateslicer/pi_sweep.py``; CI's wall and CPU time in the
       datasheet.
