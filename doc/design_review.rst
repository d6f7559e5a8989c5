Design review
=============

The plan was reviewed before it was built, and each change of method since has had its own review.
This file keeps every finding with the test or run that covers it now. A finding whose part is not
built yet names its row in ``signoff/pending``.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30

   * - #
     - finding
     - covered by
   * - 1
     - The netlist writer kept ``W=``, which stops every ngspice run under the OSDI model.
     - The writer drops ``W=`` (``tests/test_netlist.py::test_written_devices``), and ``fuage check zero``
       simulates the written cell in ``make check``.
   * - 2
     - ``DELVTRAND`` written after the ``$X=``/``$Y=`` notes is read as comment, so an aged cell
       simulates as fresh.
     - The writer strips ``$`` notes on every physical line, ``+`` lines included, and writes ``DELVTRAND``
       right after ``nfin`` (``tests/test_netlist.py::test_continued_devices_are_one_line``,
       ``test_shift_on_one_device``, ``test_nfin_on_continuation_line``). ``fuage check aged`` needs more
       than 10% slow-down of CLK to QN with 50 mV on every device (``tests/test_aged.py``), and
       ``fuage check vt`` reads the shift back from kit device lines through the writer
       (``tests/test_device.py``); the planted fault ``pfet_shift_sign`` is caught by it in signoff.
   * - 3
     - The zero check compared the writer with itself.
     - ``fuage/check/zero.py`` makes its reference from the kit lines with only the rename and the
       ``W=`` removal, and a 1 mV shift on one device makes it fail
       (``tests/test_zero.py::test_zero_check_sees_one_millivolt``).
   * - 4
     - A symmetric duty check passes the Sp swap fault.
     - ``fuage check duty`` compares named devices of all six cells with hand sums at Sp 0.99 (clock
       duty 0.2) and Sp 0.5 in ``tests/cases/duty_expected.toml`` (``tests/test_duty.py``,
       ``test_hand_sums_cover_every_cell_in_both_senses``). The planted fault ``sdfh_sp_swap``
       (``tests/faults/sdfh_sp_swap.patch``) gives SDFHx1's stored bit 1 - q, and the check names M13,
       M15, M29, M31, M12, M28 and the master devices M8, M9, M24 and M25 as missing their hand sums;
       signoff's faults check runs it.
   * - 5
     - The n = 1/4 fault cancels out of every planned check.
     - ``fuage check drift`` evaluates the law from the params text with a reader of its own, at the
       aged corner and at 25 C, for M13's duty as the duty file gives it, and compares it with
       ``fuage.drift``, the duty file and the aged netlist (``tests/test_drift.py``). The planted fault
       ``drift_n_quarter`` is caught by it in signoff, and in
       ``test_planted_drift_faults_fail_the_check``.
   * - 6
     - The derate check could not fail.
     - ``fuage check derate`` reads both Liberty files with a reader of its own and compares each factor
       of the derate file with the largest and smallest aged-over-fresh ratio to 1e-6. It then runs
       OpenSTA on the fresh library and the derate file, and each cell delay must equal the Liberty value
       times the factor from the libraries to the printed digit (``doc/sta.md``). Early and late swapped,
       rise and fall swapped, and a factor clamped to 1 each fail on a copy, and a missing or garbled
       Liberty file cannot run (``tests/test_derate_check.py``: ``test_early_and_late_swapped_fail``,
       ``test_rise_and_fall_swapped_fail``, ``test_factor_clamped_to_one_fails``,
       ``test_factor_just_past_the_limit``, ``test_garbled_liberty_cannot_run``,
       ``test_missing_liberty_cannot_run``). In CI the OpenSTA run has only DFFHQNx1, so distinct rise
       and fall factors are applied on the test pair only (``design:check:derate_edges``).
   * - 7
     - Scenario defaults and shared output paths.
     - Sp and clock duty are required and unknown keys are refused (``tests/test_scenario.py``).
       Outputs go under ``build/SCENARIO/``. The characterisation records the hashes of its netlist,
       model card and scenario, and the Liberty stage refuses a characterisation made from another
       netlist. The duty file records the hashes of the scenario and params file, and the netlist
       stage refuses one made from others (``tests/test_flow.py``). The aged Liberty header records Sp,
       clock duty, SE, SI, the stress time, the params hash and "assumed, uncalibrated".
   * - 8
     - The CI budget was counted in runs, not captures.
     - The runner counts captures and prints them per stage; ``reports/budget.md`` records the run.
       DFFHQNx1 first took far more captures than its budget row. ``fuage run scenarios/ci.toml`` on
       0b4154d (2026-12-20) took 1,282, 1,252 and 1,183 captures at its three corners, within the
       1,300 a corner of the budget issue, and the row ``design:budget:DFFHQNx1`` was closed.
   * - 9
     - The 7 by 7 constraint index misses 2 ps in the last interval.
     - Constraint tables are refined with a 1 ps trigger and searched to a 0.1 ps bracket. In the
       committed samples of both corners (``liberty/``, fifth ci build of 2026-12-20), hold_rising gained
       a 240 ps point on both slew axes and setup_rising kept the 7 by 7 grid, because no cell centre of
       setup_rising missed its bilinear value by more than 1 ps. The constraint check is not built yet
       (``design:check:constraint``).
   * - 10
     - Vt extraction and the device table read off a coarse grid.
     - Vt is read by ``meas dc ... when`` on a 1 mV sweep, and ``fuage check vt`` uses shifts of 13, 37
       and 61 mV. The device tables take a 5 mV gate step and a drain grid that is fine near zero, and
       ``fuage check device`` plays them back against fresh operating points halfway between grid lines
       and in the last interval of both axes (``tests/test_device_check.py``, ``tests/test_lut.py``,
       ``doc/devices.md``).
   * - 11
     - The Yosys mapping check could not pass.
     - Not built yet (``design:check:mapping``).

Second review of the plan
-------------------------

Five cases were found by reading the plan. Cases 2, 4 and 5 are built. The parts of the others are
not built yet, so each rule stands in ``doc/characterisation.md`` (Rules for parts not built yet) and
each case in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30

   * - #
     - case
     - where it stands
   * - 1
     - Push-out from the opening edge rejects legal latch timing, and a clock gate that must block
       has no delay to compare, so a runt pulse passes.
     - ``design:review2:latch_criterion``
   * - 2
     - With scan enabled, the stored bit follows SI, not Sp, so the two halves of a storage loop get
       each other's duty.
     - The stored bit takes the probability of its write function, (1 - SE) Sp + SE SI for SDFHx1 and
       1 - (1 - Sp)(1 - SE) for ICGx1 (``fuage/duty.py``, ``stored_probability``;
       ``tests/test_duty_kinds.py``). The hand sums hold a case at SE 0.25 for each of the two cells, in
       which the slave and master devices of SDFHx1 take 0.725 or 0.275 and the latch devices of ICGx1
       0.7 or 0.3 (``fuage check duty``).
   * - 3
     - Aged leakage, energy, capacitance and pulse width have no independent check.
     - ``design:review2:aged_other_figures``
   * - 4
     - A duty check at clock duty 0.5 cannot see clock duty read as 1 - clock duty.
     - The hand sums at Sp 0.99 are taken at clock duty 0.2, with each cell's clock inverters among the
       named devices, for all six cells (``tests/cases/duty_expected.toml``). ICGx1's M12 and M25 (the
       NAND of CLK and the latch node) take 1 - c q and c q, so they also fail a swapped clock duty.
   * - 5
     - The report read signoff's results before signoff had judged the library, and from another
       configuration's path.
     - ``fuage report SCENARIO`` is its own step, which ``make check`` runs after ``make signoff``. It
       reads ``build/signoff/NAME/report.json`` of the configuration that the scenario's ``signoff`` key
       names, and refuses a report of another configuration, one whose recorded Liberty hashes differ from
       the files on disk, and one that did not judge every library of the scenario
       (``tests/test_report.py``: ``test_report_of_another_configuration_is_refused``,
       ``test_changed_library_is_refused``, ``test_library_that_signoff_did_not_judge_is_refused``).

Review of the built method
--------------------------

The characterisation method, with its departures from the plan, was reviewed by a fresh reviewer who
got only the requirements, the plan and ``doc/characterisation.md``, and who ran short probes of
DFFHQNx1 at TT and 25 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30

   * - #
     - finding
     - covered by
   * - 1
     - Measuring the midpoint of every interval on every grid line costs 84 points a table, which the
       capture budget has no room for.
     - Refinement now measures the 36 cell centres and, only for a centre that misses, the two edge
       midpoints that tell which axis bends (``tests/test_grid.py``). The constraint searches overran
       the budget until 0b4154d (``design:budget:DFFHQNx1``, closed, see reports/budget.md).
   * - 2
     - Subtracting C VDD^2 from a rising output's energy is wrong when the output has not settled at
       the window's end (the reviewer saw -1.25 fJ into 46.08 fF).
     - The load's share is now C VDD times the output's rise over the window
       (``tests/test_energy.py::test_output_energy_by_hand``).
   * - 3
     - A 0.1 ps bracket cannot keep a constraint near zero clear of signoff's point 30% short of it.
     - The bracket shrinks to a quarter of the value near zero, down to 0.01 ps
       (``tests/test_search.py::test_bracket_shrinks_near_zero``).
   * - 4
     - The text called hold a data-to-clock offset, which has the wrong sign.
     - ``doc/characterisation.md`` defines setup as t_CLK - t_D and hold as t_D - t_CLK, and a real
       search at 5 ps slews gives a negative hold that an independent scan bounds
       (``tests/test_constraint.py``).
   * - 5
     - The leakage operating point converges or not by small changes of its start, so all six
       variants may miss at another corner and stop the stage.
     - Still open: ``design:leakage:operating_point``. At TT and 25 C every state of DFFHQNx1 was held.
   * - 6
     - Edge midpoints cannot see bilinear error at cell centres.
     - Covered with finding 1.

Review of the built checks
--------------------------

A fresh reviewer read the checks, tests and documents at 5757287 and showed four cases on a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30

   * - #
     - case
     - fix
     - test
   * - 1
     - A check that could not run printed ``NAME: FAIL``, so a planted fault that crashed a check was
       counted as caught.
     - A check that cannot run prints ``NAME: ERROR, the check could not run`` and exits 2
       (``fuage.check.limits.could_not_run``). Each fault's ``says`` names the device or figure that
       missed: the PFET row's wrong-way shift, M13 of DFFHQNx1, and SDFHx1's M29.
     - ``tests/test_check_errors.py``: every check with a missing or garbled limits file or without
       the kit exits 2 and prints no ``FAIL`` and no fault's ``says``.
       ``tests/test_drift.py::test_check_that_cannot_run_is_an_error`` has the case's own lookup.
   * - 2
     - The drift check ran at the reference temperature, where the activation energy cancels, and took
       a stated duty.
     - The check reads M13's duty from the duty file and compares at the aged corner and at 25 C,
       and also checks the duty file's shift and the aged netlist's ``DELVTRAND``.
     - ``tests/test_drift.py::test_planted_drift_faults_fail_the_check`` applies
       ``tests/faults/drift_energy_sign.patch`` to a copy; ``test_check_just_past_the_limit``.
   * - 3
     - The writer's pin capacitance, the greater of rise and fall, was asserted only where rise is
       the smaller, so writing the fall value alone passed.
     - D (rise above fall) is asserted beside CLK. The picks of the characterisation are factored out
       and each is tested with unequal values in both orders.
     - ``tests/test_liberty_writer.py::test_capacitance_in_ff``; ``tests/test_picks.py`` (input energy,
       pin capacitance, nearest slew, slowest side state, the source end of a channel).
   * - 4
     - Statements that the code or the committed files contradict: findings 9 and 10 above, the note
       that the scenario flow reads every cell as a flip-flop, and the pending row of the stored bit.
     - Each now says what the files show, and the pending row left with the stored-bit rule it waited
       for.
     - No test; each statement was compared with the committed Liberty and the code.

Review of the constraint search and the ngspice sessions
---------------------------------------------------------

The plan for cheaper constraint tables, one ngspice session per worker and the constraint check was
reviewed before it was built by a fresh reviewer who got only the requirements and the plan, and who
ran probes on DFFHQNx1 at TT and 25 C. The last two rows were found while building.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30

   * - #
     - finding
     - covered by
   * - 1
     - ngspice writes its errors to standard error in pipe mode, so a failed transient whose ``meas``
       still printed 0 would pass, and an unread pipe stops the process once it fills.
     - Standard error is merged into standard output, and any error line fails the deck and closes
       its session (``tests/test_runner.py``: ``test_an_error_in_a_session_is_seen``,
       ``test_a_dead_session_fails_its_deck``, ``test_missing_model_raises_and_the_next_deck_runs``).
       No time limit was added: the project limits by count, and ngspice's own iteration limits end
       a transient that stalls.
   * - 2
     - A first capture placed three times the table's RMS prediction error above the prediction,
       a margin that the edge points inflate, costs about six captures a point.
     - No margin: the first capture goes half a bracket above every prediction, and a wave is fixed
       before its searches run (``tests/test_search.py::test_a_prediction_within_half_a_bracket_closes_in_two_captures``,
       ``tests/test_predict.py::test_waves_do_not_depend_on_which_search_finishes_first``).
   * - 3
     - The step rule had holes: a secant between the bracket ends creeps, a secant far from the
       threshold can rise, and a first capture that fails outright has no next point.
     - The Illinois weight is kept and a step closes the bracket when the estimate lies within one
       bracket of an end; a rising secant falls back to the predicted slope and no unbracketed step
       is longer than a doubling step; a failing start steps outward
       (``tests/test_search.py``: ``test_a_rising_secant_far_from_the_threshold_is_not_followed``,
       ``test_a_first_capture_that_fails_outright_steps_outward``, ``test_pushout_plateau_at_limit``).
   * - 4
     - The check's points (30, 60) and 30 ps sit on refinement midpoints of the index.
     - The check uses (27, 57) and (280, 280) ps, and 27 and 280 ps for pulse tables
       (``tests/test_constraint_check.py``).
   * - 5
     - The check's cold searches would cost about 1,800 captures, and a table missing from the
       Liberty would go unchecked.
     - The check lists its tables from the shipped arcs and fails on a missing or garbled one, shares
       its references, and stops at a bracket that already decides the comparison
       (``tests/test_constraint_check.py``). It took 94 and 101 captures at the two corners.
   * - 6
     - An ``option`` command in one deck carries over to the next deck on the same session.
     - A deck with ``option``, ``set``, ``alterparam`` or the like makes its session reload the circuit
       (``tests/test_runner.py::test_a_capture_does_not_depend_on_what_its_session_ran_before``).
   * - 7
     - A deck longer than both pipe buffers (the SDFHx1 duty deck, 5,120 command lines) stalled the
       session: the runner was still writing while ngspice waited to print.
     - The commands are written from a thread of their own while the output is read
       (``tests/test_runner.py::test_a_long_deck_does_not_stall``).
   * - 8
     - Pipe mode keeps the case of a command where a batch run lowers it, so ``dc VG`` missed the
       source ``vg``.
     - Commands are lowered before they are sent
       (``tests/test_runner.py::test_commands_are_read_as_a_batch_run_reads_them``).
   * - 9
     - The review found the sharing of one reference by setup with a rising data edge and hold with a
       falling one sound, because both capture a 1 with D settled at the clock edge. Built, it moved
       hold_rising fall_constraint at tt_0p70v_125c_1e8s by up to 0.58 ps: a hold capture's D settles
       60 ps before the edge, a setup capture's 600 ps, and the delays differ by 0.27%.
     - Setup and hold keep references of their own, and a high pulse shares the hold reference
       (``fuage/char/constraint.py``, ``References``). Every setup, hold and pulse value of the run of
       2026-12-20 lies within 0.2 ps of the committed tables at the same grid point.

Review of the fit, derate and report code
-----------------------------------------

A fresh reviewer read the changes of 2026-12-20 (the fit, the derate file and its check, the scenario
report, the device tables) and named the cases below. The error case of row 4 was found while
repairing it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30

   * - #
     - case
     - fix
     - test
   * - 1
     - A table value of ``nan``, 0 or below in the aged library gave a ratio that no ``max`` or
       ``min`` rejects, so the derate writer and its check would choose or pass it.
     - The writer and the check refuse a fresh or aged value that is not a positive finite number.
     - ``tests/test_derate.py::test_aged_value_that_is_not_positive_is_refused``;
       ``tests/test_derate_check.py::test_own_reader_refuses_an_aged_value_that_is_not_positive``.
   * - 2
     - A table index of one point passed the writer's reader, and interpolation on it divides by zero.
     - An index shorter than two points is refused.
     - ``tests/test_derate.py::test_one_point_index_is_refused``.
   * - 3
     - The list of faster points wrote slew and load with ``:g``, which rounds to six digits, so a
       grid point with more digits would be listed at a value that is not on the grid.
     - Slew and load are written with ``repr``, which reads back exactly.
     - ``tests/test_derate.py::test_faster_points_are_listed_with_both_values``;
       ``tests/test_derate_check.py::test_faster_point_left_out_fails``.
   * - 4
     - Every OpenSTA warning after the ``source`` of the derate file was held against the file, also
       those of the timing report that follows it.
     - The check splits OpenSTA's output at the markers that the script prints before and after the
       file. A complaint between them is a miss of the file; a complaint after the second means the
       check cannot run; an error that stops OpenSTA inside the file is the file's miss.
     - ``tests/test_derate_check.py::test_opensta_warning_on_the_derate_file_fails``,
       ``test_opensta_error_on_the_derate_file_is_the_files_complaint``,
       ``test_opensta_complaint_after_the_derate_file_cannot_run``.
   * - 5
     - The report took a derate file's libraries on their digests alone, so a file made from another
       corner's libraries with true digests passed.
     - The report requires the fresh library to be this corner's base and the aged one this corner's
       own.
     - ``tests/test_report.py::test_derate_file_from_the_wrong_corner_is_an_error``.
   * - 6
     - The report divided by signoff's ``ngspice_ps`` without checking its sign.
     - A value that is not positive is an error.
     - ``tests/test_report.py::test_signoff_value_that_is_not_positive_is_an_error``.
   * - 7
     - A garbled line of heldout.csv was named by its place among one corner's rows, not in the file.
     - Lines are numbered before the corner's rows are picked.
     - ``tests/test_report.py::test_garbled_line_is_named_by_its_place_in_the_file``.
   * - 8
     - doc/characterisation.md said the constraint check bisects when the failing end has no
       push-out; the code draws a secant through two passing trials.
     - The paragraph says what the code does.
     - No test; the paragraph was compared with ``fuage/check/constraint.py``, ``next_offset``.
   * - 9
     - ``fuage.device.polarity`` was not called anywhere, and a model named ``nmosrvt`` was taken as
       an NFET.
     - The function is gone; a model must start with ``nmos_`` or ``pmos_`` in either case.
     - ``tests/test_device.py::test_model_without_the_underscore_is_not_a_transistor``,
       ``test_model_prefix_in_either_case_is_a_transistor``.

Review of the faster constraint searches
----------------------------------------

A fresh reviewer read the search changes of 2026-12-20 (crossings, the log-slew extrapolation of
pulse tables, the exponential near the threshold) and ran the changed functions on a copy, with
over 4,000 random push-out curves besides the cases below. Every search returned a passing offset
with a failing capture within the bracket below it. No case changes a table value.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30

   * - #
     - case
     - fix
     - test
   * - 1
     - On the hyperbolic push-out of the search tests, a prediction 2, 2.5 or 3 ps out took 6, 7 and
       7 captures where d2c2d2c took 4, and 4 ps below the threshold 8 where it took 6. Only the 3 ps
       case had been listed.
     - None; each is a listed miss (``design:search:bend``). On the fresh corners the change took
       fewer captures (reports/budget.md).
     - ``tests/test_search.py::test_a_prediction_off_by_some_picoseconds_costs_a_few_captures``,
       strict xfails at 2, 2.5, 3 and -4 ps.
   * - 2
     - Predicting the parallelogram from passing ends instead of crossings left every test green.
     - None needed in the code.
     - ``tests/test_predict.py::test_the_parallelogram_predicts_from_crossings``.
   * - 3
     - Giving the second axis the first axis's extrapolator left every test green.
     - None needed in the code.
     - ``tests/test_predict.py::test_the_second_axis_extrapolates_with_the_second_extrapolator``.
   * - 4
     - A searched midpoint started from the mean of its ends' crossings less a second difference of
       their passing ends, so the ends' scatter came back as curvature (2.955 ps where the crossings
       gave 3.000 ps).
     - The start and the carried scale use the crossings; the refinement decision stays on the
       table values.
     - ``tests/test_constraint.py::test_a_midpoint_starts_from_the_crossings_of_its_line``,
       ``test_refinement_is_decided_on_the_table_values``.
   * - 5
     - The study's largest miss and its hold tables were not tested.
     - None needed in the code.
     - ``tests/test_extrapolation.py::test_largest_is_the_largest_miss_and_hold_counts``.
   * - 6
     - ``crossing`` compared the push-outs of a failing and a passing end for equality, which cannot
       hold.
     - The branch is gone.
     - No test, because no input reaches the branch: a failing end has a push-out above the limit
       or none, and a passing end one at or below it.

The reviewer's weaker points: the pulse tables' pair of extrapolators is not tested through
``PulseTables`` itself, and below half the limit a push-out as steep as e^2 per ps started 6 ps out
takes 22 captures (d2c2d2c the same), against the e^0.6 per ps measured.

Review of the CI split for the timed path
-----------------------------------------

When ICGx1 and DHLx1 were planned into the CI sample, the changed parts of the plan (the runner's own
environment, the two signoff configurations of the CI sample, the budget, the mapping and path
checks) went to one fresh reviewer with the requirements and the plan. The findings are numbered on
from the first plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - With ICGx1's enable tied high, OpenSTA never clocks the flip-flop.
     - The tie enables the conditioned ``(ENA) + (!ENA * SE)`` group, which has only a falling arc, and
       OpenSTA disables the unconditioned CLK to GCLK arc. The report falls back to the latch's own
       CLK to Q (46.5 ps on the shipped cells against about 95 ps through the path).
     - blocks a gate
     - ENA and SE come from input ports with an early input delay, and the path check fails unless
       the path passes through GCLK, QN and the latch's D.
     - ``fuage check path`` and its tied-enable test, not built yet (``design:check:path``).
   * - 13
     - The CI budget does not close with the path cells.
     - ICGx1 is about 2,200 captures from its shipped groups. With DHLx1 the sample is about 8,400
       captures, 58 minutes at 0.41 s a capture on 2 cores.
     - budget blown
     - Captures simulate less (a hold capture spends half of its 327 ps writing the state), and then
       the constraint and pulse tables of CI's 125 C base are the first cut.
     - The shorter captures (doc/characterisation.md, Captures from a stored state), with the
       capture study ``python -m fuage.char.capture_study`` (every table of the three CI corners
       within its bar on 07a2bcc) and the CPU by stage in ``reports/budget.md``. The clean 2-core runs
       ci_issue16_1 and ci_issue16_2 took 37 min 48 s and 34 min 55 s for 4,803 captures, so the
       sample with the path cells still does not fit (``design:budget:capture_time``).
   * - 14
     - The derate stage has no base for the directly characterised path cells.
     - CI builds no fresh 125 C table for DHLx1 or ICGx1, so the stage would either stop or leave them
       out without a word.
     - silent gap
     - Factors for the cells with a base corner; the derate file and the report name the others and
       the reason.
     - ``tests/test_derate.py``: ``test_stage_names_the_cell_without_a_base``,
       ``test_aged_cell_without_a_partner_or_a_reason_is_refused``; ``tests/test_derate_check.py``:
       ``test_main_fails_when_the_cell_without_a_base_is_not_named``; ``tests/test_report.py``:
       ``test_derate_file_that_leaves_out_the_cell_silently_is_an_error``. CI's derate file covers
       DFFHQNx1 alone (``design:derate:base_cells``).
   * - 15
     - A fixed TERM does not stop the echo wrap.
     - With no TERM a comment's echo came back as ``<"failed!", which the runner takes for a broken
       run,`` and 12 tests of ``tests/test_device.py`` and ``tests/test_kdc.py`` failed on f3b0dfe. At
       80 columns a 79-character ``meas`` line came back split, and at 20 columns even a marker.
     - wrong result under some terminals
     - A session runs with TERM=dumb and COLUMNS=4096, refuses a command longer than 4,032
       characters, sends no comment line, drops each echo by matching the text it sent, and reads
       output only between its own markers. ``.ci/run`` unsets TERM and COLUMNS.
     - ``tests/test_runner.py``: ``test_values_do_not_depend_on_the_terminal`` (no TERM, xterm, 20
       columns), ``test_a_300_character_command_runs_clean``,
       ``test_comments_with_error_words_run_clean``,
       ``test_an_error_between_the_markers_fails_with_the_deck_path``,
       ``test_a_line_over_the_limit_is_refused``,
       ``test_an_echo_that_does_not_come_back_as_sent_fails``, ``test_a_start_up_error_fails``.
   * - 16
     - CI never runs the fitter on several arcs or ``when`` groups.
     - DFFHQNx1 has one delay arc and no ``when``, so a fit keyed by output pin alone would pass CI.
     - untested path
     - A unit test on synthetic two-arc tables, one of them ``when``-conditioned, with known
       coefficients, which fails when the arcs are swapped.
     - Not built yet (``design:fit:several_arcs``).

Review of captures from a stored state
--------------------------------------

The plan for shorter captures (start setup, hold, pulse and clock-to-output captures from the node
voltages of a state deck instead of writing the state in every capture) went to a fresh reviewer
with the requirements and the plan. The reviewer converted capture decks of a CI build into state
and capture decks, ran them on this machine, and compared Newton iterations rather than CPU seconds,
because other runs shared the cores.

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The state deck's ``set numdgt=15`` stays in force in its session, because a reload of the
       circuit does not reset a ``set``.
     - After a state deck, a capture on the same session printed ``1.389531940414767e-01`` where a
       fresh session printed ``1.389532e-01``, so decks that print node voltages (leakage, duty)
       would depend on what their session ran before.
     - wrong result, silent
     - The runner restarts a session after any deck with ``set``, ``unset``, ``option`` or the like.
     - ``tests/test_runner.py::test_a_set_does_not_reach_the_next_deck``, which fails when the
       session is only reloaded.
   * - 2
     - The plan put the origin 10 ps before the first edge, but the first edge of hold, delay and
       high-pulse captures is a fast ramp centred 20 ps after the write, which starts 13.75 ps after
       it. The plan's origin lay inside the ramp, and its own numbers came from a distorted ramp.
     - With the origin 4.25 ps into the ramp a hold delay moved by 0.061 ps, with the origin at the
       ramp's start by 0.00001 ps.
     - wrong result under some settings
     - The origin is 3.75 ps after the write settles, 10 ps before the earliest possible edge, the
       same for every capture of one write. A point refuses an edge closer than 10 ps to its origin,
       and a wave refuses to be cut inside a ramp.
     - ``tests/test_stored_state.py::test_an_edge_closer_than_lead_to_the_origin_is_refused``,
       ``test_a_wave_is_cut_and_shifted_at_its_origin``.
   * - 3
     - At 25 C the stored state doubled the Newton iterations of setup references, already the
       slowest captures.
     - Six reference decks went from 16,899 to 20,152 iterations to 34,197 to 36,813.
     - budget
     - References write their own state. The cause, about 12 iterations a time point on nodes inside
       stacks of off devices at the default 1 pA current tolerance, is removed by a 10 pA tolerance
       on every bench transient but the leakage states.
     - ``tests/test_stored_state.py::test_references_and_clock_to_output_points_write_their_own_state``,
       and the CPU of the references stage in ``reports/budget.md``.
   * - 4
     - Clock-to-output points gained little, and the fit would need a state per netlist and load,
       about 300 decks instead of 61.
     - Iteration ratios of 0.93 to 1.03 at 0.72 fF.
     - budget
     - Clock-to-output points, and with them the fit and the held-out runs, write their own state.
     - ``test_references_and_clock_to_output_points_write_their_own_state``.
   * - 5
     - Counting state decks as captures inflates the count by which CPU per capture is judged, once
       per request on a cache hit.
     - One state requested three times counted three captures.
     - budget figure, silent
     - State decks count no captures, the ``States`` store simulates each state once, and the
       runner prints their CPU under the stage ``states``.
     - ``tests/test_stored_state.py::test_a_stored_state_gives_the_values_of_a_written_one``
       (no captures, one state deck a written value).
   * - 6
     - The plan said every capture used Gear. Clock-to-output and fit decks use the trapezoidal rule.
     - None in the results.
     - text
     - doc/characterisation.md describes both, and a state deck carries its capture's options.
     - Reading of doc/characterisation.md.

Also reported as sound: the held operating point converged in four iterations on all 53 decks,
25 C included, and held every node within 1.3e-10 V of its state; 15 digits give the same results as
17; results were identical to 17 digits in every order of captures and sessions that was tried; a
reload costs about 0.02 s of CPU.

Review of the settled start and the budget
------------------------------------------

The first rule for a settled start bound every capture's output to within 0.1 mV of the rail. That
rule and the budget with the path cells went to one fresh reviewer with the requirements and the
plan, who ran short ngspice probes. The findings are numbered on from the CI split's, as in the
plan's own review table.

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - Some outputs never come within 0.1 mV of the rail.
     - DLLx1_ASAP7_75t_SL on 46.08 fF at 125 C sits about 170 uV below VDD and 270 uV above ground
       however long it settles, so every DLLx1 capture at 125 C would fail.
     - blocks a gate
     - A capture is held to the level that its own stored state settles to, not to the rail.
     - ``tests/test_stored_state.py``: ``test_a_latch_output_away_from_the_rail_passes_the_state_check``
       (Q 176.9 uV below VDD and 275.6 uV above ground, each within 0.01 uV of its settled level),
       ``test_a_start_just_past_the_bound_fails_by_name``, ``test_a_start_inside_the_bound_passes``,
       ``test_a_capture_off_its_settled_level_fails_with_its_path``.
   * - 18
     - The output level is the wrong quantity to bound.
     - At 11.52 fF a rise capture started 104 uV short with its delay settled to 0.016 ps, while at
       0.72 fF a start 10 uV short still moved cell_fall by 0.10 ps when the data edge came 420 ps
       rather than 80 ps before the clock.
     - wrong result, and false failures
     - The settle and quiet times are proven by doubling for every cell, corner and load that a build
       writes, at the grid's smallest and largest slew; the level guard stays as a per-capture check.
     - ``fuage/char/settle.py``, run in the delay stage of every build, with the figures of each load
       in the characterisation file and the run's output (doc/characterisation.md, Settling);
       ``tests/test_settle.py``. Finding 24 below is what doubling cannot show.
   * - 19
     - The settle is not in the budget.
     - Tripling the settle inside each capture cost 76% more CPU on the delay stage.
     - budget
     - Clock-to-output captures, the fit's and the held-out runs start from stored states.
     - The delay stage's CPU a capture before and after, and the CPU of the state decks, in
       ``reports/budget.md``.
   * - 20
     - 50 minutes is narrower than the day-to-day spread, and the named cuts do not reach it.
     - The same method ran at 0.852 s and 0.62 s of CPU a capture on two days.
     - budget
     - A cap of 5,700 captures all in, constraints searched in CI at the aged corner only, then the
       named cuts.
     - Constraints are searched at tt_0p70v_125c_1e8s only (``scenarios/ci.toml``,
       ``tests/test_scenario.py::test_ci_searches_constraints_at_the_aged_corner_only_and_the_main_job_everywhere``),
       and ``fuage run`` plans and prints its captures against the cap (``tests/test_plan.py``). The
       named cuts wait for the path cells (``design:budget:capture_time``).

Review of settled captures from stored states
---------------------------------------------

The plan that builds the settled start (clock-to-output captures from stored states, a state check
a further settle later, the start guard, the doubling proof, and the leakage of the state in which an
energy window ends) went to one fresh reviewer with the requirements and the plan. The reviewer ran
probes of DFFHQNx1 at tt_0p70v_125c, tt_0p70v_25c and on the aged netlist, with the plan's first
times (settle 60 ps + 36 ps a fF, window 200 ps + 12 ps a fF, quiet 60 ps). The probes were not
committed. Findings 21 and 23 had also shown in our own smoke run of the built code before the
report came in.

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - The fixed part of the settle was too short at small loads, so the state check failed states
       whose delays were settled.
     - With QN written low into 0.72 fF the settle was 86 ps, and QN moved 320 uV in a further
       settle at 125 C (135 uV at 25 C), while doubling the settle moved no delay by more than
       0.003 ps.
     - blocks a gate
     - The settle is 150 ps plus 40 ps a fF (179 ps at 0.72 fF, 1.99 ns at 46.08 fF).
     - The state check of every state that a build simulates, and
       ``tests/test_settle.py::test_a_settle_too_short_for_its_load_stops_the_stage``.
   * - 22
     - The start guard at the timed clock edge failed correct setup, hold and pulse captures.
     - A data edge close to the clock, or the falling edge of a low pulse, moves QN before the timed
       clock edge: a correct setup capture (5 ps slews, 20 ps) started 989 uV off, a low pulse of
       40 ps 986 uV off, 57 of 180 captures at 125 C in all.
     - blocks a gate
     - A constraint capture is held to its level where the earlier of its data and clock edges
       begins, a low pulse where its falling edge begins, a pin toggle before its first edge; a
       clock-to-output capture at its clock edge, where it started within 16 uV.
     - ``tests/test_stored_state.py::test_correct_and_failing_constraint_captures_pass_the_start_guard``.
       A probe of ours with the reviewer's 180 cases (setup and hold at offsets from -40 to 40 ps,
       pulses of 20 to 100 ps) passed the guard on all of them at tt_0p70v_125c, on the aged netlist
       and at tt_0p70v_25c (not committed).
   * - 23
     - The window was too short for the rise energy at 46.08 fF, so the proof failed its own 0.5%.
     - At 5 ps and 46.08 fF QN was 19 mV short of VDD at the end of the 753 ps window, and doubling
       the window moved the rise energy by 0.46 to 0.53%. The cell's own capacitance on QN is still
       charging then.
     - blocks a gate
     - The window is 200 ps plus 24 ps a fF (1.31 ns at 46.08 fF).
     - The proof in every build, and
       ``tests/test_settle.py::test_a_window_too_short_for_its_load_fails_the_proof``.
   * - 24
     - Doubling the quiet time passes, yet the delay has not settled.
     - cell_fall at 5 ps and 0.72 fF at tt_0p70v_125c moves by 0.027 to 0.047 ps at every doubling of
       the quiet from 60 ps to 7.68 ns, 0.276 ps in all. In a probe of ours (not committed), net 13
       of the kit netlist, between the PFETs M16 and M17, read 0.768 V a settle after the data edge
       and 0.672 V about 7 ns later, the largest move of any net of the cell.
     - wrong result of about 0.28 ps
     - None in the method: the quiet stays 60 ps, which doubling proves, and the tables hold for D
       settled 80 ps before the clock edge (doc/characterisation.md).
     - The listed miss ``tests/test_settle.py::test_the_quiet_is_within_the_bound_of_a_long_one``
       (strict xfail) and the row ``design:delay:quiet_drift``.
   * - 25
     - In the fit and the held-out runs a state serves one or two captures, so stored states cost
       more CPU there than they save, and state decks count no captures.
     - Measured per netlist: design netlists 2.1 times and held-out netlists 2.9 times today's
       CPU, about 470 s more in a CI run.
     - budget
     - Kept as the architecture asks. The runner prints the state decks' CPU as its own stage, and
       reports/budget.md records it beside the captures.
     - ``reports/budget.md``, the CI run of this change.
   * - 26
     - The proof was counted on the shipped grid, not the written one.
     - The written grids have 9 loads at tt_0p70v_125c and 10 at tt_0p70v_25c, and the aged corner 7,
       so the proof takes 208 captures, not 168.
     - text
     - reports/budget.md gives the proof's captures per corner from the run. The aged corner proves
       its energy windows too.
     - ``reports/budget.md``.

Also reported as sound: with each output edge captured from a settled state, doubling the settle
moved delay by at most 0.003 ps and slew by at most 0.002 ps at 0.72, 11.52 and 46.08 fF, 5 and
320 ps, at both corners; cell_fall at tt_0p70v_125c, 5 ps and 46.08 fF came out at 230.950 ps; the
bound against the settled level holds for DFFHQNx1, whose QN settles 10.4 uV above ground and
5.1 uV below VDD at 125 C; taking out the leakage of the state in which a window ends leaves the
fall energy at 46.08 fF within 0.09% per doubling of the window, and the shipped leakage groups of
ICGx1, DHLx1 and SDFHx1 name every state in which their windows will end. The same change moves the
small CLK pin energies by about 3% (0.0018 fJ on entries near -0.054 fJ).

Review of the latch method
--------------------------

The latch method of DHLx1 (D to Q through the open latch, setup and hold at the closing edge, the
open latch started at its operating point, the excursion criterion of hold) went to one fresh
reviewer with the requirements and the plan. The reviewer ran about 440 captures on the kit netlist
at tt_0p70v_25c and tt_0p70v_125c and on the aged netlist of tt_0p70v_125c_1e8s, all at 0.72 fF. The
probes were not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 27
     - At the setup and pulse-width limits Q passes its 50% point within the push-out limit and then
       crawls to the rail, because the storage loop has not decided yet.
     - Aged setup_falling fall_constraint at 20 ps slews (15.119 ps): push-out at 50% 4.4%, Q at
       90% of its swing 97.2 ps after D against 39.8 ps far from the edge, and its 10 to 90% slew
       72.2 ps against 14.3 ps. Timing the 90% crossing instead would move the setup values by about
       2 to 3 ps and the !D pulse at 25 C by about 1.1 ps.
     - wrong result of about 2 to 3 ps, if Q must reach its level in time
     - None in the method. The criterion is the architecture's (push-out of the 50% delay, or lost
       data), as for DFFHQNx1, and a change would be a change of the architecture.
     - The listed miss
       ``tests/test_latch.py::test_at_the_setup_limit_q_reaches_ninety_percent_within_a_tenth_more``
       (strict xfail, 88 ps against 37 ps at tt_0p70v_125c) and the row ``design:latch:setup_tail``.
   * - 28
     - The D pin capacitance left out the open latch, where D drives the storage node through the
       pass gate.
     - At tt_0p70v_25c the closed states gave 0.486 fF rising and 0.428 fF falling, the open latch
       0.538 fF both ways, so the written values were 10% and 20% low (aged: 0.494 and 0.436 against
       0.549 fF).
     - wrong result of 10 to 20%
     - A latch's data pin is also toggled with the latch open, at the capacitance slew, and its
       capacitance is the largest over the closed and open states.
     - ``tests/test_latch.py::test_the_open_latch_loads_its_data_pin_more_than_the_closed_one`` and
       ``tests/test_latch.py::test_a_data_edge_through_the_open_latch_ends_in_the_state_it_leads_to``.

Also reported as sound: the operating point of the open latch agreed with transients held up to
1 ms (D to Q within 0.013 ps at 25 C and 0.002 ps at 125 C, every node within 3 mV); the open latch
reaches it in about 100 ns at 125 C and 1 to 10 us at 25 C. With each hold capture run on for 2 ns
more, no verdict changed, and the final level first flips 2.37 ps past the aged hold rise limit at
20 ps slews. Every setup capture that passes keeps its new level 2 ns later. The setup reference
did not move (to 0.0001 ps) with the clock slew from 5 to 320 ps, nor did captures with a lead of
10 to 1,010 ps from the operating point. Setup plus hold is positive at every grid point.

Review of the clock-gate method
-------------------------------

The clock-gate method of ICGx1 (the gated clock over its open side states with the five-point side
proof, the closed falling group with the enable dropped in the high phase, the ENA and SE searches
with the passing and blocked criteria, the unconditioned groups written and checked from the `when`
searches, pins and leakage by state) and the CI cuts that come with it went to one fresh reviewer
with the requirements and the plan. The reviewer ran about 181 captures on the aged netlist of the
run icg_probe (tt_0p70v_125c_1e8s, 0.72 fF and the grid's corners). The probes were not committed.
The pulse-width method was written while the review ran and was not reviewed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - The CI sample with ICGx1 is over the 5,700 cap after both cuts that the architecture allows.
     - The plan came to 5,872 before the pulse widths and SE were left to the main job and 5,702
       after. From measured counts (ci_issue17, icg_probe) the sample is about 5,725.
     - CI red
     - The constraint check starts each search half a picosecond above the Liberty value instead of
       cold, which settles a value that holds in two captures; the verdict rests on the bracket
       alone. See reports/budget.md for the count of the clean run.
     - ``tests/test_plan.py::test_the_ci_sample_plans_no_stage_it_does_not_run`` (the plan under the
       cap), ``tests/test_constraint_check.py::test_a_search_from_a_liberty_value_that_holds_settles_in_two_captures``
       and ``test_a_search_from_a_liberty_value_far_off_still_brackets_the_least_passing_offset``.
   * - 30
     - ICGx1 at the aged corner costs more than the 2,200 captures of the architecture's estimate.
     - icg_probe: 2,309 captures without pulse widths and without the constraint check (ENA and SE
       searches 1,660, delay 321, pins 188, settle 72, references 36, sides 20, leakage 12), and the
       pulse widths take 158 more.
     - figure missed
     - None; no grid or bound is cut.
     - The row ``design:budget:icgx1_captures``.
   * - 31
     - The falling CLK edge that opens the latch on an enable that rose in the high phase draws about
       1.3 fJ, and no table held it.
     - CLK=1, ENA=1, SE=0, GCLK=0, CLK falls: 1.305 fJ at 20 ps and 0.72 fF, against a scalar 0 in
       CLK's group of the open gate, because the pin states forced CLK low before each toggle.
     - wrong result
     - CLK's group of the open gate is toggled from the opening states (CLK high, IQ low, ENA or SE
       high), its fall_power is the largest opening fall, and its rise_power stays 0 because that
       rise moves GCLK. The clock pin's capacitance is taken only from edges that leave GCLK alone.
     - ``tests/test_gate.py::test_the_clock_falling_edge_that_opens_the_latch_leaves_gclk_low_until_the_next_rise``
       and ``tests/test_plan.py::test_clock_gate_plan_by_hand`` (four CLK states at seven slews).
   * - 32
     - The main job could not build ICGx1, because its min_pulse_width groups had no method and the
       refusal came only after the leakage stage had run.
     - scenarios/asap7_bti.toml writes min_pulse_width at every corner.
     - missing part
     - The clock pulse-width captures (doc/characterisation.md, Clock pulse width), and every group is
       sorted out before the first simulation.
     - ``tests/test_gate.py::test_every_corner_of_the_main_scenario_dispatches_every_clock_gate_group``
       and the pulse tests in the same file.
   * - 33
     - SE's setup and hold tables are checked nowhere, because CI leaves them to the main job and
       the constraint check read only scenarios/ci.toml.
     - ``fuage check constraint`` on the CI sample lists no SE table.
     - requirement not met in CI
     - ``fuage check constraint --scenario`` checks another scenario's built tables; it was run on
       the build of scenarios/icg_aged.toml, ICGx1 at tt_0p70v_125c_1e8s with SE and the pulse
       widths. The CI cut stands in ``design:ci:main_job_tables``.
     - ``tests/test_constraint_check.py::test_another_scenario_is_checked_when_named`` and the run
       icg_aged named in the closing note of issue 18.
   * - 34
     - The closed falling group is measured with ENA dropped a quiet time ahead of CLK, and an
       enable that drops at the CLK edge slows GCLK's fall.
     - 320 ps, 0.72 fF: fall_transition 17.104 ps with the method's drop against 17.413 ps with ENA
       at the CLK edge (aged); 16.692 against 16.985 ps on the kit netlist at 125 C. cell_fall gets
       faster.
     - wrong result of 0.3 ps on a slew
     - None yet.
     - The listed miss ``tests/test_gate.py::test_the_closed_fall_slew_holds_for_an_enable_dropped_at_the_clock_edge``
       (strict xfail) and the row ``design:gate:late_enable_drop``.
   * - 35
     - The five-point side proof does not sample where the side states differ most.
     - Side (1,1) rise_energy moved 0.383% at the proof point (5 ps, 46.08 fF) and 0.459% at 10 ps
       on the same row, against the 0.5% bound.
     - weak proof
     - None yet; no table was wrong at this corner.
     - The row ``design:gate:side_proof_points``.

Also reported as sound: the worked captures of that day reproduce (setup fall 38.384 ps gave 5.7 mV,
hold rise -40.109 ps 56.4 mV); they started from the transient write, which the side inputs'
captures have since left for the operating point of the open latch. Over a high phase of 1 to 1.2 ns, blocked cycles at the written limits peak at 6
to 57 mV inside the window and not at all after it, the latch resolves within about 170 ps next to
the setup fall boundary, and passed cycles hold GCLK above 90% until CLK falls. The gate opens at the
CLK fall with no glitch above 6.7 mV. Each search reaches the `when` state it claims. The closed
falling edge is the same to 0.001 ps whichever side input is dropped, and it interpolates on the
open gate's grid as well as the open group does. Writing the unconditioned groups from the `when`
searches is right, because with the other side input high there is no constraint. A power tool that
evaluates CLK's `(!ENA * !SE * !GCLK)` group after the closing fall would add its 0.632 fJ to the
1.498 fJ of GCLK's closed fall_power; how a tool reads `when` was not checked.
