Design review table
===================

This table follows the findings of the architecture's design review (R1 to R11), the cases of a second
review of the architecture that held when we worked them (R12 to R14), and the findings of the later
reviews of the self-calibration (R15 to R28) and of the plan for attempt 3 (R29 to R31 and R33 so far). For each
we give the case that fails, how
badly, what the design does about it and what covers it now. Where nothing covers a finding yet, the last
column names the part of the design that will carry it, and the matching row of ``signoff/pending`` stays
open until it does.

Severity follows the review: *blocks* names the specification row that would fail, *degrades* a row that
keeps some margin.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - Only the end phase of the window was latched. The ring runs through the settle time before CNT
       rises, so every code carries an unknown start offset of up to one ring period.
     - blocks resolution and cal_error
     - Latch all ring nodes and the counter clock at both CNT edges (PS, WS, PE, WE) and take the code as
       2N Q plus the end phase minus the start phase. Each reading then carries two truncations.
     - Not covered yet. Every ring node of ``ember_ring_main`` and ``ember_ring_aux`` is a port so that
       the latch banks can read it. The counter, latches and ``tdc`` decoding in ``ember_core`` will carry
       it, with the long form of ``sensor_cal`` holding whole windows to the short form.
   * - R2
     - The energy model left out the ring running through the settle time, so it predicted 57 pJ where
       a 50 uA ring over 5 us costs 0.83 nJ.
     - blocks energy
     - Energy per conversion is VIN (I_ring + I_q)(t_s + T_w) plus the counter, latch and short-circuit
       charges, and the ring current is bounded with 20 uA as the first target.
     - Partly. ``embers.energy`` computes the energy equation with the settle term, the ring search
       minimises it under the 20 uA bound, and ``tests/test_energy.py`` holds its terms.
       ``test_energy_per_conversion_within_20_percent_of_ngspice`` in ``tests/test_ring_search.py`` holds
       Embers' energy of the chosen ring within 20 % of the same equation on ngspice's frequency, TC and
       current at tt. The ``ring_freq`` bench measures the ring's current (stretch row
       ``ring_main_current``). The whole conversion is judged by ``sensor_energy``, which needs
       ``ember_monitor``.
   * - R3
     - The LDO cannot settle within t_s after the EN load step. At no load its output pole sits at tens of
       kHz and a plain Miller loop takes 17 to 40 us to settle to 1 mV.
     - blocks energy, degrades cal_error
     - Adaptive biasing from a copy of the pass current, a small standby bleeder and a compensation
       capacitor counted in the area.
     - ``ldo_step`` on the schematic of ``ember_ldo`` (``signoff sim signoff/ember_monitor.toml ldo_step
       --schematic``) settles to 1 mV in 3.3 to 7.8 us, which sets t_s. With the provisional main ring's
       extracted current the energy reached 1.67 nJ at ff_hot (``doc/ldo.md``), and with the chosen ring
       0.73 nJ (``doc/main_ring.md``). ``energy`` stays open until ``sensor_energy`` runs the macro.
       The extracted LDO's step comes with its layout.
   * - R4
     - The trim check A2/T_M2 is badly conditioned. An error e in T_M2 moves T_A1 by about 15.5 e for
       T0 = 25, T1 = 60 and T2 = 75 °C.
     - blocks cal_error
     - Curvature removed from M2 with a characterised coefficient, a long calibration window, a start code
       predicted from the T0 readings and minimum separations of the calibration temperatures.
     - Partly. ``tests/test_calibrate.py`` runs the trim search of ``embers.calibrate`` on synthetic rings
       and holds its error to the first-order factor for a small curvature. R12 shows the listed fixes do
       not yet close the budget.
   * - R5
     - Equation (3) as printed is not the stationary point of equation (1). It has no real root, or one 18
       to 42 mV high, against a 20 mV check.
     - blocks the V_BIASN comparison and cal_error
     - Solve d(I/T)/dT = 0 numerically on a model fitted through moderate inversion and report the printed
       equation beside it with the discrepancy.
     - ``test_r5_printed_equation_3_sits_above_the_stationary_point`` in ``tests/test_bias.py`` holds the
       printed root (e read as the charge) 0.5 n kT/q above the stationary point of equation (1) for
       alpha_mu 1.5, and finds no real root with e read as Euler's number.
       ``test_predicted_biases_within_20_mv_of_ngspice`` holds the stationary points of the fitted model
       within 20 mV of a fresh ngspice flat point for both drawn starvers at tt. ``embers compare`` prints
       both solutions beside ngspice's for every starver and corner, and ``doc/aux_bias.md`` gives the
       figures.
   * - R6
     - The low-Vt ring bows 1.96 °C at 80 °C from a 25/60 °C calibration line, and a second-order fit
       through the three calibration points has no second-order term.
     - blocks cal_error
     - The optimiser bounds curvature against the calibration line, and the correction uses the
       characterised coefficient.
     - Partly. The ring search bounds the period's error with T_A1 exact at 0.3 °C over the five corners,
       the calibration study's line, through a surrogate of ngspice runs of 43 candidate rings.
       ``test_chosen_ring_bend_over_the_corners_within_the_bound`` and
       ``test_chosen_ring_bend_over_the_draws_within_the_bound`` in ``tests/test_ring_search.py`` hold the
       chosen schematic within it at the five corners and at 3 sigma over 40 draws that chose nothing.
       After extraction it bends 0.318 °C at ss, and that case is a listed expected failure. ``test_surrogate_at_a_grid_point_it_was_not_fitted_on`` checks the surrogate
       against a fresh ngspice run. ``doc/main_ring.md`` gives the figures.
   * - R7
     - With one window shared by both rings, the slow auxiliary ring gives about 200 codes, and one code
       moves the reading at 80 °C by 2.6 °C.
     - blocks cal_error
     - A separate calibration window sized for 4000 codes or more from the slowest auxiliary ring, and K
       sized from the fastest ring over that window.
     - Not covered yet. ``ring_freq`` now measures the auxiliary ring's frequency at each corner at 20 and
       80 °C, the figure the window is sized from. The ``tdc`` module will size T_cal and K, and R12 shows
       4000 codes are too few.
   * - R8
     - A starver drawn ten times too wide is absorbed by the calibration, so the planted fault would not
       fail cal_error.
     - blocks the planted-fault requirement
     - A slip that moves the flat point or the bow beyond the trim, shown by Embers to move T_A1 by more
       than 1.5 K before the patch is written.
     - Partly. ``embers characterise slips`` runs the drawn auxiliary ring beside a PMOS starver at its
       shortest length and a NMOS starver at 0.42 um in one finger and ten times as wide, and
       ``doc/aux_bias.md`` records which move T_A1 by more than 1.5 K. The ``aux_starver_missized``
       fault itself comes with the ``sensor_cal`` bench.
   * - R9
     - The noise line was too small. A loop fast enough to settle in 5 us passes about 310 kHz of noise,
       0.24 °C at three sigma through equation (7) from the divider alone.
     - degrades margin
     - A noise line of 0.25 °C in the budget, a filtered reference, averaged calibration readings and a
       ``.noise`` run of ``ember_ldo`` with no fully-on nfet_g5v0d10v5 in its path.
     - ``ldo_noise`` on the schematic of ``ember_ldo`` integrates VREG's noise over T_w and T_cal at the
       three corners, with no fully-on nfet_g5v0d10v5 in its path. It reads 1.8 to 4.0 mV rms over 1 us,
       nearly all flicker noise of the reference's pnp core, so the noise line is far from met. It is not
       yet weighted through equation (7). The ring search now gives the main ring's supply gain, 71 %/V
       on the schematic at tt (``doc/main_ring.md``), which that weighting needs. ``ldo_temp``, ``ldo_line`` and ``ldo_noise`` give the bias figures for the calibration,
       against the calibration method's bounds in ``doc/ldo.md``.
   * - R10
     - Whole windows at hundreds of MHz on the extracted netlist would take about 91 minutes of CI.
     - blocks the 60-minute CI limit
     - Short forms of the benches from saved operating points, and a CI table with measured minutes.
     - The README's CI table holds the minutes measured for each step on the current tree.
   * - R11
     - The baseline ring of minimum standard-Vt inverters draws about 150 uA, three times the LDO's load
       limit.
     - blocks the baseline comparison
     - The comparison bench feeds both rings from a 1.8 V source and says so.
     - The ``ring_baseline`` bench runs the baseline beside the chosen main ring from 1.8 V sources and
       prints why. It measures the baseline at about 86 uA at tt, well over the LDO's load limit, and
       ``make ring-baseline`` runs it in CI. ``test_optimised_ring_beats_the_baseline_at_half_a_degree`` in
       ``tests/test_ring_search.py`` fails unless the chosen ring's energy per conversion at 0.5 °C, from
       ngspice at tt, is below the baseline's.
   * - R12
     - The trim check amplifies errors the budget allows. With T0 = 25, T1 = 60 and T2 = 75 °C, the
       0.3 °C of residual main-ring curvature allotted at 80 °C moves T_A1 by 3.5 K and the reading at
       80 °C by 5.8 °C, whatever T2 is. One auxiliary count in 4000 at T2 moves the reading at 80 °C by
       2.1 °C against 0.15 °C allotted.
     - blocks cal_error
     - None yet. The budget must be carried through the whole calibration, curvature, bow and count
       truncation together, before the main ring is sized. To stay within their own lines of the budget,
       the residual curvature has to fall about twentyfold and the auxiliary count rise about fourteenfold,
       or the correction rule must change.
     - ``test_budget_curvature_fits_its_allocation`` and ``test_budget_auxiliary_counts_fit_their_allocation``
       in ``tests/test_calibrate.py`` fail and are listed as expected failures. On our ring data
       (``embers calibration-study``, section "Errors on ring data" of the note "Calibration study") the
       printed check reads 14 to 85 °C wrong where it picks a code at all. The correction rule and the ring
       search will carry the fix, and ``ember_monitor:spec:cal_error`` stays pending.
   * - R13
     - WS and WE cannot tell whether the counter counted an edge. When CNT rises while the ring clock is
       high, the gated counter clock is a runt, and WS latches 1 whether or not the first flip-flop
       toggled. A reading can then be a whole period, 2N codes, off.
     - blocks resolution and cal_error
     - None yet, found by reasoning on the architecture. The counter must count on a copy of CNT retimed on rising
       ring edges, and WS and WE must record whether a copy retimed on falling edges changed first. The
       decoder uses them only for phases near the rising edge.
     - Not covered yet. ``ember_core`` carries it, with a bench that places CNT edges across one ring
       period through the extracted counter and latches. Pending row ``embers:case:counter_edge``.
   * - R14
     - Nothing says when the counter is cleared or how long Q stays valid. Cleared while EN is low, an SoC
       that drops EN as CNT falls reads zero. Never cleared, the second conversion reads twice the first.
     - blocks resolution and cal_error
     - None yet, found by reading the port table. Q is cleared while EN is low, the SoC reads every output
       before EN falls, and each window has its own EN pulse.
     - Not covered yet. ``ember_core`` carries it, with a bench of two conversions in succession. Pending
       row ``embers:case:counter_clear``.
   * - R15
     - The printed check cannot see the trim's first-order effect. A code step adds a near constant to A,
       so A against M stays straight and A2 / T_M2 equals A0 / T0 whatever the offset, while T_A1 is
       wrong by the full offset.
     - blocks cal_error
     - The check no longer sets the trim. The engine takes its absolute scale from a quantity that is
       proportional to T for a reason it can verify.
     - ``test_r15_an_offset_in_a_leaves_the_check_blind`` in ``tests/test_calibrate.py`` gives the
       printed-check engine a synthetic A with an offset at each code. Its residual stays at zero while
       T_A1 moves by the hand result. ``embers calibration-study`` confirms it on the ring data at four
       corners (section "What the ring data say about the review's findings" of the note "Calibration
       study"). The corrected ratio of ``embers correction-study``, the best engine so far, does not use
       the check.
   * - R16
     - Bias sensitivities were overstated and the check's reaction was left out.
     - degrades cal_error, sets the LDO's limits
     - Every limit on bias, VIN, noise and VREG curvature comes from the full sensitivities of the chosen
       engine.
     - Partly. ``embers calibration-study`` gives the reading's sensitivity to each calibration reading,
       to the bias of each step and to VREG's slope and curvature for both engines on the ring data at tt.
       ``test_a1_sensitivity_against_a_finite_step_by_hand``, ``test_bias_of_step_one_by_hand_for_the_printed_check``,
       ``test_vreg_slope_against_a_second_die`` and ``test_ratio_a1_sensitivity_on_ring_data_by_hand`` hold
       them to second calculations. ``embers correction-study`` gives the bounds of the corrected ratio at
       tt, and ``test_bias_bound_by_the_chain_rule_matches_a_shifted_die`` and
       ``test_vreg_step_after_calibration_by_hand`` hold two of them to second calculations. VIN movement
       and drift within a reading are not derived yet.
   * - R17
     - The error budget did not close and had lost the conversion-noise line.
     - blocks cal_error
     - The budget is restated as targets by source, each to be replaced by the figure computed for the
       chosen engine.
     - Not covered yet. ``doc/aux_bias.md`` gives one line of it for the extracted auxiliary ring, T_A1
       0.75 to 0.87 K high at its own flat point against 0.5 °C. ``embers calibration-study`` gives the
       count, bias and VREG sensitivities of both engines on the ring data at tt. Partly since
       ``embers correction-study``: section "The budget with the figures of this attempt" of the note
       "Calibration study" sums the lines to 2.64 °C for the corrected ratio, 0.64 °C past the row.
   * - R18
     - S T drifts at the flat point, so the two-code ratio's T_A1 is off by -4.1 to +0.1 K over the
       corners.
     - blocks cal_error
     - The ratio is no longer the leading engine. The study searches starver, bias and a correction rule.
     - ``test_ratio_is_exact_for_constant_s_t`` and ``test_ratio_error_follows_the_drift_of_s_t`` hold the
       ratio engine to T1 for constant S T and to the drift's predicted error otherwise.
       ``embers calibration-study`` measures the drift on our rings, and
       ``test_ratio_t_a1_at_tt_from_the_four_runs`` holds its tt figure to the four committed runs. The
       corrected ratio predicts the drift from the die's T0 counts. ``test_corrected_ratio_by_hand`` holds
       its inversion to a hand result, and ``test_unseen_die_within_the_ptat_allocation`` judges it on
       twenty unseen dies, five of which are listed misses.
   * - R19
     - No bias band keeps the ratio within ±0.5 °C at every corner.
     - blocks cal_error
     - The search includes deep weak inversion and other flavours.
     - Partly. ``embers calibration-study`` finds the band on our rings at each corner, with none shared.
       ``embers characterise devices`` sweeps the four 1.8 V flavours from 0.2 V of gate voltage. The 5 V
       devices are not swept yet. ``embers correction-study`` searches pairs along the DAC line on the
       sized ring and finds the least spread, 3.5 K, at codes 104 and 124, still outside ±0.5 °C, so the
       corrected ratio carries a rule. ``embers characterise starvers`` puts one starver at a time on the
       line, and both together do best. The search across flavours and lengths has not run.
   * - R20
     - The ring's unstarved share adds error, about 4 % of the period and -0.71 K on T_A1 at tt.
     - blocks cal_error
     - A(T, code) comes from ring transients, and the unstarved share has its own budget line.
     - Partly. ``doc/aux_bias.md`` finds the sized ring 5 to 8 % short of proportional at the device's
       flat biases and 31 to 59 mV of code away from its own flat point, at every corner, schematic and
       extracted. The calibration data take A from ring transients, and ``embers calibration-study`` sets
       the ring's T_A1 beside the PMOS starver's sweep at the same pair. The corrected ratio is fitted and
       judged on ring transients, so its PTAT line, 1.17 °C on the worst unseen die, holds the unstarved
       share with the rest.
   * - R21
     - VREG enters the PTAT quantity through the bias as well as the step.
     - blocks cal_error, sets an LDO row
     - The study states the VREG drift limit for the chosen engine and the LDO carries it as a row.
     - Partly. ``embers characterise supply`` runs both rings with VREG and the taps 0.5 % high, and
       ``embers calibration-study`` gives d ln ln R / d ln VREG at each corner and the reading's change per
       ppm/K of VREG slope. ``embers correction-study`` gives the limits for the corrected ratio at tt, and
       ``embers:bound:vreg_drift`` and ``embers:bound:vreg_step`` in ``signoff/pending`` carry them until
       ``ember_ldo`` is built.
   * - R22
     - The count and noise lines ignored the 1 / ln R gain, so one code of 2.5 mV makes a pair of counts
       need 1.4e6 codes.
     - degrades cal_error
     - A step of 50 mV or more for a ratio engine, interleaved counts and lines recomputed with T1 / ln R.
     - Partly. The ratio engine accepts only interleaved pairs (code 1, 2, 2, 1), and
       ``test_counts_out_of_order_fail`` holds it to that.
       ``test_ratio_sensitivity_carries_the_one_over_ln_r_gain`` holds its sensitivity to A1 to the
       1 / ln R1 gain, and ``test_ratio_a1_sensitivity_on_ring_data_by_hand`` does so on the ring data.
       ``embers calibration-study`` gives the T_cal that holds the count line to 0.15 °C for each engine,
       and ``embers correction-study`` gives it, 2.3 ms at the worst corner, and the noise bound for the
       corrected ratio with its 50 mV pair. ``embers:bound:counter`` and ``embers:bound:calibration_noise``
       carry them.
   * - R23
     - The rule reads mismatch as process. Fresh draws read -1.98 °C at T1/T2 60/80 °C and -2.67 °C at
       50/80 °C, because ln(M0/A0) moves with mismatch far more than the drift it predicts.
     - blocks cal_error
     - Features matched and chosen by their process-to-mismatch ratio, judged at 3 sigma on independent
       draws.
     - Judged, not fixed. ``embers matched-calibration-study`` reports each feature's process-to-mismatch
       ratio on the matched ring's training draws, 70 to 89, and judges the rule on 64 unseen draws with
       their own seeds. ``test_three_sigma_at_the_worst_corner_by_a_second_route`` works the 3 sigma
       figure again, and ``test_no_seed_is_used_twice`` holds the seeds apart. The chosen rule still reads
       the between ratio's mismatch at fs as process, which spreads the fs draws five times as far as no
       feature does.
   * - R24
     - Matching leaves the corner residual, and nothing judged it on a corner left out of training.
     - blocks cal_error
     - Train on draws at every corner and judge process by leaving each corner out.
     - Judged, not fixed. The rule is trained on eight draws at each corner and chosen by leaving each
       corner out, and the residual enters the PTAT line at the least T1. At T1 = 70 °C the line is
       0.79 °C on the training draws and 0.66 °C on the unseen ones, past 0.5 °C.
       ``test_the_left_out_corner_reads_its_known_error`` checks the method on a synthetic set.
   * - R25
     - The drift model has no curvature.
     - blocks cal_error
     - A second-order term in T ln R, fitted over every training temperature.
     - Yes. The engine ``corrected`` solves T ln R = c (1 + e x + g x²) for T_A1, with g fitted over the
       seven training temperatures above T0. ``test_the_second_order_model_recovers_known_e_and_g`` and
       ``test_corrected_solves_the_quadratic_by_a_second_route`` cover it.
   * - R26
     - The main ring cannot be matched within the energy row.
     - blocks energy or cal_error
     - Features from auxiliary counts where they locate process.
     - Yes. The chosen rule uses two ratios of auxiliary counts, between and far, and no main count. On
       the matched ring every ratio of auxiliary counts has a higher process-to-mismatch ratio than the
       main feature. ``test_a_reading_at_80_c_of_the_worst_unseen_draw_by_hand`` works a reading from
       the counts with them.
   * - R27
     - Wider starvers unstarve the ring and bring back the inverters' mismatch.
     - blocks cal_error
     - Starvers grow mostly in length with the internal node held to about a quarter of the load.
     - Partly. ``embers match`` screens 96 rings on node capacitance, unstarved share, current and speed,
       and draws the one that passes. The matched ring spreads A0 about 40 % less and every ratio about
       half as much, at the cost of two thirds of the speed, and its drift at tt spreads more than the landed ring's.
       T_cal and K are taken again on it by ``embers matched-calibration-study``, 5.51 ms and 23 bits.
   * - R28
     - The faulted bench's code search breaks CI, and the slip was misnamed.
     - blocks the 60-minute CI limit, a false statement
     - The faulted bench runs the good bench's codes, and the slip is named as drawn.
     - Partly. The slip runs again on the matched ring at the good bench's pair and feature codes, named
       as drawn, the NMOS starver at 0.42 by 2 um in one finger. The range check refuses it at every T1,
       and unchecked it would read about 15 °C low. ``test_the_slip_is_refused_and_would_read_more_than_2_c_wrong``
       covers it. The faulted bench comes with ``sensor_cal``.
   * - R29
     - VREG's value moves both bias taps and every count, and the requirement bounded only its slope.
     - blocks cal_error
     - Each joint die takes its own LDO draw's VREG, value and slope, and the engine can take codes found at
       T0 from the die's own counts, so that the DAC absorbs VREG's offset.
     - Measured, not fixed. ``embers joint-calibration-study`` applies each of 187 draws of ``ember_ldo`` to
       attempt 2's ring draws. VREG's value alone moves the reading by 1.0 to 3.6 °C at 3 sigma through
       attempt 2's rule at T1/T2 70/80 °C, and with every cause the nominal corners read within 1.88 °C at
       codes found at T0 against 2.69 °C with attempt 2's rule at fixed codes.
       ``test_readings_with_a_wrong_found_code_are_refused``
       and ``test_the_first_order_transfer_against_the_runs_at_the_dies_own_vreg`` cover the engine and the
       transfer. ``embers:bound:vreg_value`` stays open.
   * - R30
     - The LDO's amplifier alone breaks the noise bound, and no core of listed area fits.
     - blocks cal_error, or area if met by gate area
     - The noise is carried through the engine by source, and the remedies and reference cores are weighed
       against the whole LDO's requirement.
     - Measured, not fixed. ``embers noise-study`` puts 1.73 to 2.99 °C at 3 sigma in the calibration and
       0.52 to 0.83 °C in a normal reading, nearly all from the reference's pnp. The amplifier's pair adds
       0.10 °C or less, so chopping it or enlarging it helps little, and two auxiliary rings counting the pair
       side by side halve the calibration's figure. The LDO's requirement asks 29.2 uV over a T_cal mean, and
       the nearest core tried (``embers reference-cores-study``) gives 43 uV alone but misses VREG's value
       by 5.8 times. ``test_propagation_matches_a_transient_with_1_over_f_noise``,
       ``test_two_interleaved_counts_of_white_noise_add_their_variances`` and
       ``test_the_sensitivity_at_twice_the_shift_agrees`` cover the method. ``embers:bound:noise`` stays open.
   * - R31
     - The resistor corners move VREG's slope where the rule cannot see.
     - blocks cal_error at ss_cold, ff_hot and the crossings
     - The joint draws hold the resistor corners and the sign-off pairings with LDO draws of their own.
     - Measured, not fixed. ``embers joint-calibration-study`` judges tt with the passives high and low and
       the four pairings. The resistors alone move the reading by -0.16 and +0.06 °C at tt, and with every
       cause the pairings read within 0.95 to 3.30 °C at 3 sigma through attempt 2's rule. A core whose slope
       does not depend on a resistor's level is for the second part.
   * - R33
     - Normal readings start on the LDO's settling tail.
     - blocks cal_error
     - The calibration counts the main ring as a sum of normal conversions with the same sequence.
     - Measured, not fixed. ``embers characterise settling`` runs ``ldo_step``'s load step with the main ring's
       own current. At tt it settles to 1 mV in 7.9 us, not 3.35 us, and leaves 1909 ppm over T_w after t_s,
       1.04 °C in every reading with a single calibration count and 0.04 °C with summed conversions
       (``embers joint-calibration-study``). ``test_a_constant_tail_in_every_main_count_cancels`` covers the
       summed case. ``sensor_cal`` has no case through the tail yet.
