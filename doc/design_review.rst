Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below is a case that was worked through by hand and failed. The plan was corrected for every one of them. A second reading of the corrected plan added the cases R2.1 to R2.4. After the first lane was built, its netlists and benches were read and a few short runs were made, which gave the cases R1 to R6 and N1 to N5, and the later rows record changes of the architecture made while they were fixed. A reading of the corners design, with the failing wire-load run of ser16to4 repeated, gave the cases T1 to T7. No limit was eased for any fix.

A covering test marked pending is not built yet. It is listed in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Sixteen retimings of a word fall 40 ps apart, so a capture register or group select shared by the lanes has about 14 ps to change between the last retiming of one word and the first of the next. At the slow corners bit 0 would be taken from the old word.
     - serious
     - Each of the twelve lanes has its own holding register and 4:1 select on the rising edge of ck(k), 80 ps from its retiming edge on both sides. The shared registers change only away from the four lane loads.
     - bench ``ser16to4`` (rows ser16to4_setup, ser16to4_hold) and the PRBS rows of bench ``lane``
   * - S2
     - With 250 mVppd at the driver inputs and the tail near 0.2 V at the slow corners, the off switch conducts, so 10 to 32% of the tap current reaches the wrong side and the eye shrinks.
     - serious
     - At least 0.3 V per side at the driver inputs and at most 32 units (8 mA) in all.
     - bench ``ser4to1`` (row serialiser_swing), bench ``driver`` (row driver_wrong_side at ss_hot and ss_cold), eye rows of bench ``lane``
   * - S3
     - A 5-bit duty code cannot hold a step of 0.6 ps or less and a range of 9 ps at every corner, since the step moves twofold between slow and fast. At ff a 4 ps error plus skew reaches the rail.
     - serious
     - A 6-bit two's-complement code, step 0.3 to 0.6 ps, range at least 9 ps each way at every corner.
     - bench ``clk_buf`` (rows duty_code_step, duty_code_range)
   * - S4
     - Stopping the chopped loop at the first disagreement leaves up to the raw sensor offset, and a sensor with no offset never disagrees, so the loop runs to its decision limit and flags a failure.
     - serious
     - The loop finds the trip code in each chop state and sets their mean.
     - bench ``logic``, case duty_loop_settles (offsets of 0, 1.5 and 2.6 ps both ways at steps of 0.3 and 0.6 ps), and bench ``duty`` at every corner (row duty_residual, 0.62 to 0.92 ps at the worst phase and seed of each corner over 8 mismatch seeds, no dcc_fail)
   * - S5
     - A dead comparator behind the output chopper makes every pair of decisions disagree, so a phase ended at its start code with the full error and no failure flag.
     - serious
     - A chop state without a reversal in the code range, or trip codes more than 24 apart (see R6), sets dcc_fail.
     - bench ``logic``, case duty_loop_stuck_comparator with the comparator stuck at 0 and at 1 (row logic_no_calibration)
   * - S6
     - An answer arriving just after a tap-search time-out was scored against the next trial, and a bench that stopped answering still ended in a pass.
     - serious
     - Each request carries a tag, fe_valid is cleared at each request, answers with another tag are ignored, and a time-out sets tap_fail with the reset taps restored.
     - bench ``logic``, cases stale_tag_ignored and answers_stop, and the planted fault tap_tag_unchecked
   * - S7
     - Eight seeds at five corners, each closing the duty loop through 100 ns transistor decisions, cost about 670 CPU minutes against 240.
     - serious
     - Sensor offsets and code steps come from short transistor runs, the loop runs in the RTL on the model, and the settled codes are checked on a few nanoseconds of the clock path. The full loop is a make target.
     - bench ``duty`` at every corner and ``make duty-loop``. The bench takes 728 to 879 CPU seconds a corner against the ledger's 360, which is on ``signoff/pending`` (``duty_cpu``)
   * - M1
     - ck(k+2) rises 60 ps after the window centre, not 80, so the margins depend on the retimer's delay.
     - minor
     - Retimer clock-to-output delay held to 15 to 35 ps.
     - bench ``ser16to4`` (rows retimer_delay_min, retimer_delay_max)
   * - M2
     - The energy budget left out the serialisers' pulse gates and the larger 16:4 stage.
     - minor
     - Budget recounted to 0.57 pJ/bit, up to 0.68 pJ/bit with stronger serialisers.
     - energy rows of bench ``lane``
   * - M3
     - Triode switches for 8 mA put 30 to 40 fF of drain on each output against 44 fF available at ss.
     - minor
     - Driver capacitance budgeted at 40 fF per side. The driver has 31.67 to 39.85 fF per side over the corners with the far end across the pads (bench ``driver``, see T4) and meets the return-loss row with 8.71 dB or more.
     - bench ``return_loss`` (row return_loss) and the output capacitance printed by bench ``driver``, and the planted fault pad_cap_per_rail, whose 300 fF pads took the row to 4.55 to 5.87 dB over the corners (5.46 dB at tt and 6.22 dB at ff_cold with the rvt switch slices)
   * - T4
     - At 52 to 69 fF a side the driver left the return-loss row about 5 fF a side in hand at the locked corners, less than a layout's wiring adds, and missed it at three crossed corners (7.99, 7.59 and 7.69 dB).
     - serious
     - Most of the capacitance came from the units that a code leaves off, whose lvt switch at a gate of vdd conducts weakly from the low pad and puts its floating tail on it. The slices are now 12-fin rvt devices over a tail stack of 420 and 60 fins, which pulls 2 to 4% less than 105 and 105 at tt and the fast corners. The output is 31.67 to 39.85 fF a side, and the units drop to 191.70 uA at ss_hot, so the lane's eye there falls from 41.97 to 33.34 mV. Gating each unit's switch gates with its code bit reached 36.40 to 42.81 fF but slowed the main serialiser's edge to 16.07 ps at ss_hot, so it was not kept.
     - bench ``driver`` (output_cap_ff) and bench ``return_loss`` at every corner, nominal and with doubled wire loads at tt, ss_hot and ss_cold, bench ``return_loss`` at ss_cold_high_vdd, ff_cold_high_rc and ff_hot_high_rc (8.77, 8.54 and 8.28 dB), 2026-12-21 19:37 to 19:40 UTC, and bench ``lane`` at ss_hot (33.34 mV, no error in 256 bits, 19:42 to 19:55 UTC), schematic; the unit current is on ``signoff/pending`` (``driver_unit_current``)
   * - M4
     - The strobe is synchronous with the clocks, so filter ripple is a fixed offset that chopping keeps.
     - minor
     - Filter time constant of 13 to 27 ns and 0.25 ps of ripple in the budget. The filter is 100 kohm and 190 fF a side, 15.4 to 23.1 ns over the corners, with 0.11 to 0.19 ps of ripple.
     - bench ``duty_sensor`` at every corner (rows sensor_filter_tau, sensor_filter_tau_short, sensor_ripple, sensor_decision)
   * - M5
     - The rise-fall skew of the stage that forms the complement outside the chopper shifts the settled duty by half of it, 2.5 to 9.3 ps in a kit inverter.
     - minor
     - The complement is formed inside the chopper, or its skew is held to 0.2 ps.
     - bench ``duty`` at every corner (row duty_chop_residual, 0.27 to 0.40 ps over the corners, missed, on ``signoff/pending``)
   * - M6
     - A code step while data flow flips every bit and can pass through an extreme code.
     - minor
     - Codes change only while the loop runs.
     - bench ``logic``, case duty_loop_settles, which watches every code for 400 word cycles after the loop ends
   * - M7
     - One pass of the tap search from an unnamed start cannot move current between taps under the cap, and a change written tap by tap can be refused halfway.
     - minor
     - Two passes from the reset taps, and all taps in one register written at once.
     - bench ``logic``, cases search_from_reset_taps, search_from_main_only and search_from_swapped_taps, and ``doc/plots/training.png``
   * - M8
     - With main only or a positive post tap the eye is closed.
     - minor
     - The reset taps are the least-squares taps at typical, with the post tap negative.
     - the reset taps (0, 22, -10), least squares on the unit pulse at tt, which start the tap search on the model in benches ``model`` and ``lane``. In the sign-off run of 2026-12-21 06:15 UTC the search kept them at ss_cold, moved post to -9 at tt and moved to (0, 23, -9) at ss_hot, ff_cold and ff_hot.
   * - M9
     - The model's rows were computed with taps that the plan did not name.
     - minor
     - The model bench runs the RTL's tap search on the model.
     - bench ``model`` (rows margin_1e12, model_bits, model_errors) with the taps that the search kept, which in the sign-off run of 2026-12-21 06:15 UTC gives an estimated margin of 29.07 mV at tt and 23.57 mV at ss_hot, the least of the five corners, and no error in 100,000 bits at any corner
   * - M10
     - On the differential voltage the level ratio reads about 1.0 by symmetry and shows only P/N imbalance.
     - minor
     - The datasheet adds the ratio over 8 mismatch seeds of the driver and serialisers.
     - ``make level-ratio-seeds`` (bench ``lane_seed``, seeds 1 to 8 at ss_hot and ss_cold) and its table in the datasheet, pending until the whole sweep has run (``level_ratio_seeds``)
   * - M11
     - The divider that clocks the logic cannot be reset by the logic.
     - minor
     - The chip reset holds the divider, and the logic's reset is released after clk_div runs.
     - start-up of bench ``lane`` and bench ``reset`` (row reset_unknowns)
   * - R2.1
     - A phase selector ahead of the duty sensor's filter that lengthens the high time by 2.5 ps is not cancelled by chopping, so the real loop leaves 2.5 ps while a sensor offset measured over a few nanoseconds with a preset filter misses it.
     - serious
     - The duty bench measures, on transistors, the mean difference between the filter's two drive signals over whole clock periods for each phase, chop state, seed and corner, and the model's sensor and the timing budget carry it.
     - bench ``duty`` at every corner, which feeds those errors into the trip points of the model's sensor before the RTL loop runs on it (rows duty_residual, 0.48 to 0.77 ps over the corners, met, and duty_chop_residual, 0.16 to 0.41 ps over the corners, missed at ss_hot and ss_cold, sign-off run of 2026-12-21 16:13 UTC)
   * - R2.2
     - A duty code that moves the rising edge restores the high time while leaving unequal windows (32 and 48 ps for a 4 ps error), and no row sees the lost width.
     - serious
     - The duty code moves only the falling edge, and the rising edge may move by at most 1 ps over the code range. The duty bench also checks the four window widths with the settled codes.
     - bench ``clk_buf`` (row duty_rise_shift) and bench ``duty`` at every corner (row duty_window_error, 1.92 to 3.11 ps, missed at ss_hot and ss_cold, sign-off run of 2026-12-21 16:13 UTC, on ``signoff/pending``)
   * - R2.3
     - PRBS7 has 63 zeros, so the precoded pattern inverts after 127 bits and repeats only after 254. Eyes taken over 127 bits can read several millivolts too large.
     - serious
     - The lane bench measures eyes, level ratio and errors over at least 254 consecutive settled bits, and the measurement refuses fewer.
     - bench ``lane`` and the unit tests of the eye measurement
   * - R2.4
     - A failed duty calibration that keeps its last code leaves ck0 up to 19 ps short at a slow corner, so a lane that worked before calibration can fail.
     - serious
     - On dcc_fail the phase's code is restored to the value it had before the loop started.
     - bench ``logic``, case duty_loop_stuck_comparator, which starts every phase from a nonzero code and checks it after dcc_fail
   * - R1
     - The retimer's complement output (2 and 2 fins) drives a main serialiser data input of about 5.4 fF at tt. At ss_hot it rose 55 ps after the clock with 90% at 96 ps, where the window opens 80 ps after the retiming edge. The block bench loaded every output with 1.5 fF, so its rows passed.
     - serious
     - The retimer is slvt and scales with the serialiser that it drives, and both outputs leave the held node through two stages of matched delay. Bench ``ser16to4`` loads the block with three real ser4to1 instances on a real bias.
     - bench ``ser16to4`` at the five corners (rows retimer_delay_min, retimer_delay_max, ser16to4_setup, ser16to4_hold), retimer delay 17.9 to 30.7 ps
   * - R2
     - The unit pulse deck held txp and txn at vdd - 0.1 V with ideal sources, while the lane's outputs sit about 0.2 V below vdd on average. The slow corners' compression and the pads never reached the fitted taps or the model.
     - serious
     - The pulse is taken into the pads and a floating 100 ohm with the post tap at its reset share, and the drive current is worked back from the pad voltage through the model's own network. The driver capacitance and each serialiser lane's timing offset come from the same deck.
     - bench ``lane`` at the five corners (row agreement) with the taps of the tap search, sign-off run of 2026-12-21 06:15 UTC: model against schematic 44.68 against 43.64 mV at tt (2.4%), 38.70 against 37.77 mV at ss_hot (2.4%), 44.74 against 44.86 mV at ss_cold (0.3%), 43.19 against 42.22 mV at ff_cold (2.3%) and 42.73 against 41.30 mV at ff_hot (3.5%)
   * - R4
     - Thresholds midway between the extremes of the very samples decoded make zero errors follow from a positive eye height.
     - serious
     - Thresholds midway between the mean levels, as a receiver holds them, and bits_compared counted from the comparison.
     - unit tests of the eye measurement (stray bits inside an open eye give exactly their count of errors) and the PRBS rows of bench ``lane``
   * - R5
     - The transistor lane cost 1.68 CPU seconds a bit at tt, about 12 minutes a corner, against a ledger that allows 35 CPU minutes for the lane over five corners.
     - serious
     - A 2 ps step limit, clock sources without breakpoints and only the written vectors kept. Eye height, width, level ratio and energy at tt move by 0.1% or less against the committed deck.
     - bench ``lane`` (figure cpu_s_per_bit): 647 against 1,291 CPU seconds for 420 bits at tt with both decks run side by side. The sign-off run of 2026-12-21 06:15 UTC gave 1.66 to 1.86 CPU seconds a simulated bit over the corners, against the plan's 1.0, which stays on ``signoff/pending`` (``lane_cpu_per_bit``) after the three attempts in the failures notes
   * - R3
     - The driver bench had no 100 ohm across the pads, so the on side dropped 0.44 V at ss against about 0.33 V in the lane, and the wrong-side share and the full-code error were taken at a worse point than the lane's.
     - serious
     - The driver and return-loss decks put 100 ohm across the pads, common mode free, and read the wrong-side share and the tap currents from the switches' drain currents. The full-code error still read 15.5% at ss_hot, so every unit now carries its own slice of the switch pair and stays near one tail voltage at any code.
     - bench ``driver`` (rows driver_wrong_side, driver_code_error) and bench ``return_loss`` (row return_loss) at every corner; the units' 191.70 to 250.93 uA against the plan's 250 uA is on ``signoff/pending`` (``driver_unit_current``)
   * - R6
     - Trip codes lie 2 x offset / step apart, so a 2.6 ps sensor offset at the fast corners' 0.3 ps step puts them 17.3 codes apart, and a limit of 16 codes would fail a good sensor.
     - serious
     - dcc_fail on trip codes more than 24 apart.
     - bench ``logic``, case duty_loop_settles at 2.6 ps and a 0.3 ps step
   * - R7
     - With the complement formed after the selector, the selector's rise-fall error shifts both trip points alike and the loop settles at minus that error. A kit inverter's skew runs to several ps over corners, and 0.5 ps breaks the 2 ps residual.
     - serious
     - Chopping is done ahead of the selector, so that the selector's error changes sign with the chop state, and what chopping leaves is held to 0.25 ps by a row.
     - bench ``duty`` at every corner (row duty_chop_residual): 0.16 to 0.41 ps at the worst phase and seed of each corner, missed at ss_hot and ss_cold, on ``signoff/pending`` (sign-off run of 2026-12-21 16:13 UTC). The selector's own error is up to 3.18 ps in one chop state, so chopping removes most of it
   * - R8
     - A window differs from 40 ps by one phase's duty residual plus the rising-edge skew of two phases, which nothing corrects, so a 2 ps window limit fails while the duty row passes.
     - serious
     - A row for the rising-edge skew (0.7 ps over the seeds) and a window limit of 2.7 ps.
     - bench ``duty`` at every corner with the settled codes (rows duty_rise_skew, 1.86 to 3.17 ps, missed at every corner, and duty_window_error, 1.92 to 3.11 ps, missed at ss_hot and ss_cold, sign-off run of 2026-12-21 16:13 UTC), both on ``signoff/pending``
   * - R9
     - The model measures clk_buf, bias, ser4to1 and tx_driver through the unit pulse but never ser16to4, so a fault planted in ser16to4 could move no model row.
     - serious
     - The fault on a model row is planted in the bias, which the unit pulse measures. bias_tail_copy_fins gives the stacked tail copy too few fins, so the units run near half their current.
     - the planted fault bias_tail_copy_fins, caught in CI by row training (``model.tap_fail``)
   * - N1
     - The ladder held two uncoupled 50 ohm lines, so the common mode saw 25 ohm and nothing converted between the modes.
     - minor
     - Every inch couples the traces by a line between them, which carries the coupling capacitance and mutual inductance of a homogeneous stripline, and every connector couples its pins (k = 0.071) and its pads. The odd mode stays at 50 ohm and the even mode is 57.9 ohm on the line card and 57.6 ohm on the backplane, from Cohn's closed form for coupled strips of zero thickness. The differential response is unchanged (16.012 and 8.654 dB), and bench ``model`` keeps its taps and margins (29.07 mV at tt, 23.57 mV at ss_hot).
     - bench ``channel`` (rows channel_loss_nyquist, channel_loss_quarter, channel_pulse; figures cm_loss_db 15.990 dB and mode_conversion_db at its -200 dB floor, run of 2026-12-21 07:01 UTC) and ``tests/test_channel.py`` (common-mode reflection of the Touchstone file against Ze, coupled pairs with known modes in both orders)
   * - N2
     - At tt the reset taps are already the least-squares optimum, so a tap search that never moves passes.
     - minor
     - The search is also started from main only and from pre and post swapped.
     - bench ``logic``, cases search_from_main_only and search_from_swapped_taps
   * - N3
     - A bus write of the taps between a trial and its answer is scored as that trial.
     - minor
     - Bus writes of the taps are refused, with a sticky error, while the search runs.
     - bench ``logic``, case tap_write_refused_during_search
   * - N4
     - Any time-out ends a search, so a stale answer can only come from an earlier search.
     - minor
     - Tags never repeat across restarts (16 bits, 65,536 trials before the first repeat), and the late-answer case restarts the search.
     - bench ``logic``, case stale_tag_ignored, and the planted fault tap_tag_unchecked
   * - N5
     - README gave a 45.2 mV eye at tt where the run of the same code gave 49.31 mV, and the results page it pointed to was missing.
     - minor
     - README's table and ``doc/results.rst`` are written by ``make results`` from the last sign-off run, and the generator fails on a missing, partial or garbled run and on a row with neither a figure nor a pending line.
     - ``tests/test_results.py`` and ``make results``
   * - Cells
     - Junction areas and perimeters were typed on every device by hand, so a size change could leave a device with the junctions of another fin count, and the driver's twelve units and the serialiser's four lanes were written out device by device.
     - minor
     - ``fin_area`` and ``fin_perimeter`` give every device its junctions from its fin count, and ``tx_driver_unit`` and ``ser4to1_lane`` are written once.
     - bench ``lane`` at tt before and after the change, every figure equal (eye 49.31 mV), and ``tests/test_junctions.py``
   * - Search
     - Stepping each tap by one code stalls where the counts saturate: from pre and post swapped the search ended at (-4, 27, 1) with a count above fe_limit and set tap_fail.
     - minor
     - Each pass scans post, pre and main over their whole ranges, main giving or taking the current that keeps the total within 32 units, and an equal count goes to the setting with more units. A search takes at most 151 trials.
     - bench ``logic``, cases search_from_reset_taps, search_from_main_only and search_from_swapped_taps, each within 5% of the exhaustive best on the model
   * - Bias
     - Every unit ran at its full-code tail voltage, so the units gave 214 to 240 uA against the plan's 250 uA and the smaller eye at the far pad was 37.77 mV at ss_hot. A replica bias that brought the units to 243 uA at ss_hot broke the code-error (6.56%) and wrong-side (5.01%) rows there.
     - minor
     - Tail devices of 105 fins (2.4 uA a fin), biased by the same stack at 1/13 scale on a stacked copy of the 20 uA line. The units were 229 to 265 uA over the corners and 247.5 uA at tt, the slow corners held under 250 uA by the code-error and wrong-side rows. Since T4 the stack is 420 over 60 fins under rvt switch slices, and the units are 191.70 to 250.93 uA.
     - bench ``driver`` and bench ``return_loss`` at every corner (4.40% on the off side, 4.08% code error and 8.17 dB at ss_hot), bench ``model`` at ss_hot and tt (43.19 and 48.01 mV) and bench ``lane`` at ss_hot and tt (41.81 and 46.4 mV, no error in 256 bits at either), schematic; the stretch eye at ss_hot stays on ``signoff/pending`` (``eye_height_stretch``) after the three attempts in the failures notes
   * - Offset
     - The far end's thresholds sit a fixed 21 mV into each eye and the search fails above 500 of its 2032 bits, so tap_fail follows the eye's height rather than its margin. A lane 20% weaker than the schematic at ss_hot ends in tap_fail with 20.28 mV of margin at 1e-12 left at the reset taps, and at a scale of 0.85 the counts already prefer (0, 23, -9), with 2.8 mV less margin than the reset taps. A search that ended in tap_fail also stopped benches ``model`` and ``lane`` with no figure, so a circuit fault that weakened the lane was no catch.
     - minor
     - The register defaults stay, because 21 mV still gives counts that rank settings at every corner. In the CI run of 3096a3e (2026-12-22 00:59 UTC, bench model, schematic) the search kept 0, 23, -9 at every corner with best counts of 6 at tt, 5 at ff_cold, 2 at ff_hot, 98 at ss_cold and 289 at ss_hot against an fe_limit of 500. The count at ss_hot leaves less room to fe_limit than the datasheet's table of FE_OFFSET, made with the earlier driver, shows for the schematic lane; a weaker lane there would end in tap_fail with the reset taps restored. The datasheet sets FE_OFFSET at about 0.45 of the expected eye for a weaker lane or channel. Benches ``model`` and ``lane`` print tap_fail and judge the lane at the reset taps that the logic restores.
     - row training (``model.tap_fail``) at every corner, the planted fault bias_tail_copy_fins (units near half their current: tap_fail 1 at tt and ss_hot with margins of 12.15 and 12.64 mV, model), ``tests/test_lane.py``, and the table of scaled unit pulses in the datasheet
   * - Start
     - The lane's operating point had no defined state at the slow corners with mismatch. ser16to4's dynamic nodes float while the clocks stand still, its latches, the clk_buf latches and the sensor latch can each hold either state, and source stepping stopped near a fifth of the supply on open ser16to4 latches and on a clk_buf latch.
     - serious
     - The lane deck holds every node that stores state at its level at time zero with an .ic that is released when the transient starts, and the operating point is found by source stepping alone.
     - ``tests/test_lane_start.py``, operating-point decks of the lane at the five corners, nominal, with the wire loads doubled and with mismatch seeds 1 to 8 (2026-12-21 14:08 to 14:18 UTC, schematic), and ``make level-ratio-seeds``
   * - Settled
     - The duty bench compared each drive mean over one period with the mean 10 ps later, which differ only by what falls in two 10 ps slots. No drive edge fell in them in any window at tt or ss_hot, so the check could not fail.
     - minor
     - Each window's first drive edge, the one nearest the change of ds_sel or ds_chop, must come back one period later to within 0.05 ps, and a window without such an edge fails.
     - ``tests/test_duty.py`` (an edge 0.2 ps off fails in each state, either edge first) and bench ``duty`` at every corner
   * - Crossed
     - The locked corners move supply, temperature and the passives together, so a block that hangs on one of them alone is never judged at its worst. At ff, 0 C, 0.735 V with the passives 10% high the clk_buf code step reached 0.6185 ps against 0.6, at ss, 100 C, 0.665 V with the passives 10% low the serialiser swing fell to 271.1 mV against 300, and at ff, 0 C with the passives 10% high the return loss fell to 7.59 dB against 8.
     - serious
     - A configuration of six crossed corners outside CI, ``crossed/pintrel_crossed.toml``, and ``make crossed-corners``. The clk_buf reset resistor was re-centred to 2960 ohm, which brings the step to 0.3037 to 0.5947 ps over the crossings. The swing, the return loss and the duty residual at the crossings stay open on ``signoff/pending``.
     - ``make crossed-corners``, run of 2026-12-21 07:55 to 08:45 UTC (schematic), and the table in the datasheet's section Crossed corners
   * - T1
     - With every wire load doubled at ss_hot the ring of four TSPC state flops, which alternated ck0 and ck180 and left each stage 80 ps, divided by five: clk_div rose 239, 1040, 1841 and 2641 ps after the first ck0 edge, and 87 of 175 lane windows held the wrong bit. The bench took its setup figure at the pins and checked only clk_div's first edge, so it passed.
     - serious
     - The divider is a Johnson counter on ck0 alone (160 ps a stage), with the copies on ck180, ck270 and ck90 outside the loop. Bench ``ser16to4`` checks every clk_div period against four ck0 periods and counts every margin after the register's own setup and hold times, taken at the corner from a short deck of each register kind with its real load.
     - bench ``ser16to4`` at every corner (rows ser16to4_setup and ser16to4_hold, clk_div_period_error_ps), with doubled wire loads at tt, ss_hot and ss_cold and three times the load at ss_hot (``make wire-loads``), and ``tests/test_ser16to4_timing.py`` and ``tests/test_register_times.py`` (a clk_div with one long period fails, a margin after a known setup time)
   * - T2
     - At the crossed corner ss_hot_low_rc the code-0 duty error of clk_buf reached 4.3 to 5.8 ps, so with 4 ps injected the trip codes fell at -32 to -37 and four phases ended in dcc_fail with 9.87 ps left. With doubled wire loads at ss_hot the settled codes moved 4 to 10 codes further and one phase failed with 8.45 ps left.
     - serious
     - clk_buf holds no resistor or capacitor. The rising edge passes nine inverters, four of whose nodes carry fixed varactors of the DAC's kind, and the falling ramp is discharged by stacked devices, so the code-0 balance is set by fin counts and follows process, supply, temperature and wire load. The code-0 error is a row of its own (duty_error_at_zero, at most 1.55 ps either way, the room that 31 steps of 0.3 ps leave after 4 ps injected, 12 steps of accepted sensor offset and half a step).
     - bench ``clk_buf`` at every corner (row duty_error_at_zero, -0.35 to +0.90 ps in the sign-off run of 2026-12-21 21:49 UTC, schematic), with doubled wire loads and at the six crossed corners, and bench ``duty`` at every corner (residual 0.43 to 0.60 ps, no dcc_fail), with doubled wire loads at tt, ss_hot and ss_cold (``make wire-loads``) and at the six crossed corners (``make crossed-corners``, 0.48 to 0.60 ps, no dcc_fail)
   * - T3
     - The rising edge of clk_buf passed an RC ramp into a large trip gate, so threshold offsets became 1.86 to 3.17 ps of skew between adjacent phases over 8 seeds against 0.7 ps, which no code corrects, and the windows missed their 2.7 ps row.
     - serious
     - The rising edge passes only inverters, the latch and the output driver. What is left comes from the threshold offsets of those fourteen stages, and the skew row is missed by more than before at the slow corners: 1.908 to 4.621 ps over the corners in the sign-off run of 2026-12-21 21:49 UTC against 1.86 to 3.17 ps with the RC set path, with window errors of 1.731 to 3.033 ps.
     - bench ``duty`` (rows duty_rise_skew and duty_window_error); both are on ``signoff/pending`` with their figures and attempts
   * - T5
     - .ci/run took 159 to 178 CPU minutes, so the flow would take it past 180, and a lane at two launch times would take a 2-core machine past 120 minutes.
     - serious
     - The lane runs at one launch time a corner and ser16to4 takes both ends of the capture window. The lane compares from bit 16 (372 simulated bits), the duty bench's comparator runs stop once their decision is final and run only the bisection levels that can end the bracket, and the unit pulse, ser4to1, clk_buf and ser16to4 decks stop after what they read. Clean-clone CI runs took 164.5, 150.2 and 156.3 CPU minutes (the last of 3096a3e, 2026-12-22 00:59 UTC), so the plan's 150 is met only within the machine's spread of about 15%. With the logic's flow and its fault the CI of 93a4cf1 took 215.4 CPU minutes and 43.4 minutes of wall time (2026-12-22 03:24 UTC), of which the flow and its fault took 76.4 CPU minutes against the 15 of the plan's ledger. make test now makes the layout from its start, at a higher priority than the sign-off run, and the CI of 6d6373a took 229.0 CPU minutes and 35.5 minutes of wall time (2026-12-22 07:24 UTC), with 74.4 for the flow and its fault. The ledger in the README is rebuilt from the measured seconds of each sign-off run.
     - the CPU total that .ci/run writes to ``build/ci_times.txt`` and the ledger of the README; the plan's 150 minutes, the duty bench's 30 and the lane's 1.0 CPU second a bit are on ``signoff/pending`` where they are missed
   * - T6
     - The serialiser tails carried a current fixed by the 50 uA reference into loads that follow rscale, so the swing at the driver inputs fell to 285.6 and 271.1 mV at ss_cold_low_rc and ss_hot_low_rc against 300 mV.
     - minor
     - A swing loop in the bias holds the drop of a replica of one serialiser side at 0.484 vdd, a ratio of two resistors to the supply, so the swing follows the supply and not rscale.
     - bench ``ser4to1`` at every corner, with doubled wire loads and at the six crossed corners (319.5 and 321.3 mV at ss_hot_low_rc and ss_cold_low_rc, runs of 2026-12-21 19:24 to 19:34 UTC, schematic), and ``make crossed-corners``
   * - T7
     - The statistical eye took its ISI from the 508-bit precoded PRBS7 pattern, which never shows the worst sequences of scrambled traffic, so the 1e-12 margin read about 4 mV high on the ideal linear lane (36.6 against 32.3 mV).
     - minor
     - margin_1e12 comes from random precoded data: for each lane and phase the two values of every cursor but the two that set the level are convolved, with the noise and the random jitter as a Gaussian. The pattern figure is printed beside it as margin_pattern_mv.
     - row margin_1e12 at every corner, ``tests/test_model_eye.py`` (hand-written distributions, a Gaussian at 7.03 sigma, a case where random data is worse than a short pattern) and ``tests/test_model_link.py`` (the ideal linear lane at 32.54 mV against the independent 32.3 mV)
