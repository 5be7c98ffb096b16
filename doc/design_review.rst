Design review
=============

The findings below were raised against the plan before design work, each with a concrete failing case, and later
changes add their own rows.
Each row gives the case that failed, its severity, the fix, and the test or run that covers it. A row whose part is
not built yet names the ``signoff/pending`` row that stands for it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A setup trial at the tight end never switches the output, so the delay measure fails and a designed fail
       becomes a run error. A latch closing on GATE makes no output edge, so the push-out reference is undefined.
     - Trials are judged from measures every trial produces, crossing measures that may fail are listed by the
       template, and the reference depends on the timing type.
     - A trial deck lists its delay and crossing-back measures in ``may_fail`` and is judged from the level at
       the settle time and the extreme or delay (``classify`` in ``emberlib/search.py``). Tests: a tight trial
       that never switches is a fail (``test_tight_trial_that_never_switches_is_a_fail`` with ngspice, and
       ``tests/test_search.py``), an unresolved trial is retried once and then fails the entry, a garbled trial
       deck fails by name. Run: D setup and hold of sg13g2_dlhq_1 at both sample corners in ``make sample``.
   * - R2
     - high
     - Kit setup entries of sg13g2_dfrbp_2 step by 190 ps and pulse widths reach 4.1 ns, so a narrow bracket around
       the neighbour misses every second entry.
     - Start from a linear extrapolation of the two previous entries and double outward at most eight times.
       See R18 for the coordinate we extrapolate in.
     - ``test_answer_just_outside_the_first_bracket`` and ``test_beyond_eight_doublings_fails_with_both_results``
       in ``tests/test_search.py``. Decks per entry in ``reports/performance.md``.
   * - R3
     - high
     - ngspice on this machine runs two OpenMP threads whatever OMP_NUM_THREADS says, so eight workers run sixteen
       threads. Our trial deck took 2.42 s of CPU for 1.30 s of wall time without the setting.
     - Every deck sets ``num_threads=1`` in a ``.control`` block without ``run``. The runner rejects a deck that
       lacks it and a run whose CPU over wall exceeds 1.1, and a measure printed twice.
     - ``test_one_thread_and_one_print``, ``test_deck_needs_one_thread`` and ``test_deck_rejects_run_in_control``
       in ``tests/test_runner.py``, and the limit itself in ``tests/test_runner_limits.py``.
   * - R4
     - high
     - A sample cell built at one corner only fails signoff at the other corner on every landing.
     - Every sample cell is built at both sample corners. The CI path design uses only sample cells.
     - ``signoff run signoff/sample.toml`` whole in CI. The path design is not built: pending
       ``emberlib-own:paths``.
   * - R5
     - high
     - Each planted patch changes text that every deck carries, so a full rebuild per fault costs a whole sample.
     - Each fault's build remakes only what its catch reads of sg13g2_dlhq_1 at slow_1p08V_150C, the leakage or
       the GATE to Q tables (R57), and merges them into the copy's library.
     - The three ``[[fault]]`` entries, caught by ``arcs`` in CI. CI time in ``reports/performance.md``.
   * - R6
     - high
     - A global step of a twentieth of the smallest ramp made the release five to eight hours on eight cores.
     - ngspice's own step control with PWL breakpoints and a maximum step, proven per template against a 0.1 ps
       run. See R14 for the step we use.
     - ``test_design_step_against_reference`` in ``tests/test_timestep.py``. Decks and core-seconds in
       ``reports/performance.md``.
   * - R7
     - medium
     - The verifier gave OpenSTA an ideal clock while the deck drove a 0.33 ns ramp, and the port load was missing
       from the deck.
     - ``set_clock_transition`` and a load at each output port, and a check that STA's slew and load equal the
       deck's.
     - Not built: pending ``emberlib-own:verifier``.
   * - R8
     - medium
     - ``write_path_spice`` decks hold D constant and start the flop from its DC point, so one edge never comes,
       and they step at 0.1 ps over three cycles.
     - The prepared deck steps the data input or pulses the reset, uses our own ``.tran`` and fails a row whose
       edge is missing.
     - Not built: pending ``emberlib-own:verifier``.
   * - R9
     - high
     - If one reader supplied both the measure thresholds and the written header, a delay threshold read from the
       slew attribute would be written into the Liberty too, and signoff would agree with it.
     - The Liberty writer copies the shipped header attributes by name; the measurement reads its thresholds
       through its own accessor, where the fault is planted.
     - The ``delay_threshold_from_slew`` fault, caught by ``arcs`` on the GATE to Q fall delay (399 ps against
       300 ps in ngspice). ``test_written_header_is_shipped`` in ``tests/test_header.py`` checks every written
       threshold, derate and unit against the shipped one.

Second review of the plan
-------------------------

These cases were raised by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R10
     - high
     - A delay table holding only the slowest side state is also used by STA for early arrivals. With RESET_B to
       Q at 300 ps in one CLK state and 240 ps in the other, a hold path reported with 30 ps of slack really has
       -30 ps. A trial at slow_1p08V_125C (31 ps ramp, 23.4 fF) gave 513.5 ps with CLK low and 458.7 ps with
       CLK high for RESET_B falling to Q of sg13g2_dfrbp_2, a 10.7% spread.
     - The slowest state alone is written only where every legal state agrees within the arc bound at every
       entry. Otherwise the per-state tables are written with ``when`` as well.
     - ``choose_states`` in ``emberlib/characterise.py``, tested with unequal states in both orders
       (``test_states_apart_write_per_state`` in ``tests/test_characterise.py``) and written with ``when``
       (``test_per_state_arc`` in ``tests/test_liberty.py``). Both arcs of sg13g2_dlhq_1 have one legal state;
       the first cell with more is sg13g2_dfrbp_2.
   * - R11
     - high
     - A flop hold trial that only checks that Q keeps its old level misses the harder case, where Q must switch
       while D falls just after the edge, so the written hold is too small.
     - Hold is searched from both stored states, the capture trial within ``(1 + p)`` of its reference delay,
       and the larger value is written. The review's M2 measured the case on sg13g2_dfrbp_2 at slow_1p08V_125C:
       the quiet rule alone gave holds 58 to 175 ps more negative than the kit's. In our search at the smallest
       slews the quiet trial passes at -158 ps while the master nodes ``net6`` and ``net4`` spend 472 ps and
       372 ps between 30% and 70% of the supply, and the capture trial fails there.
     - ``test_capture_fails_where_the_quiet_trial_passes_near_mid_supply``,
       ``test_capture_trial_started_in_the_quiet_state_fails`` and
       ``test_written_hold_against_the_capture_rule_alone`` in ``tests/test_constraint_decks.py``;
       ``test_hold_takes_the_larger_value_in_either_order`` in ``tests/test_search.py``. Run: the hold tables of
       sg13g2_dfrbp_2 at both sample corners, and the own check with both trials at once.
   * - R12
     - high
     - The constraint and capacitance bounds are checked on the CI sample only, so a 20 ps error in an SCE setup
       of sg13g2_sdfbbp_1 at fast_1p65V_150C passes signoff's 30% test unseen.
     - ``make release-check`` runs the own checks on every released cell and corner, records the results and fails
       on a miss or a missing result.
     - Built for the capacitance and constraint checks on the five cells and two corners built so far
       (``reports/release-capacitance-check.md``, ``reports/release-constraint-check.md``). The verifier part
       is not built: pending ``emberlib-own:release-check``.
   * - R13
     - high
     - The generic pass rules are wrong for the clock gate: a runt GCLK pulse passes a disable setup trial, and
       the enable hold trial demands that GCLK keeps its old level, so only a gate disabled too early passes.
     - The clock gate gets its own rows: disable setup and enable hold must keep GCLK low with no glitch over 10%,
       enable setup and disable hold must give a full pulse within ``(1 + p)`` of the reference. The rule is in
       ``doc/method.rst``.
     - Built with sg13g2_lgcp_1 (``fall_quiet`` and ``fall_capture`` set-ups in ``cells.toml``, checked against
       the logic model). ``test_clock_gate_trial_plans`` and ``test_disable_setup_as_a_switching_trial_fails`` in
       ``tests/test_negative_latch_clock_gate.py``; signoff's ``arcs`` check on ``signoff/emberlib.toml``
       re-simulates the four GATE tables at both sample corners and passes them.

Findings during the build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R14
     - high
     - The planned maximum step of about 20 ps put the rise slew of sg13g2_dlhq_1 at 1 fF 5.7 ps (22%) high on a
       trial deck at slow_1p08V_150C, against a 0.1 ps run.
     - A maximum step of 1.9 ps (0.06 ps worst difference on a GATE to Q deck at the largest slew; 2 ps gave the
       same accuracy but hit ngspice's "timestep too small" at PWL corners). The release budget grows with it, and
       ``reports/performance.md`` records the measured cost.
     - ``test_design_step_against_reference`` in ``tests/test_timestep.py``.
   * - R15
     - high
     - Leakage read from a transient holds the charging current of floating stack nodes: 4225 pW against 2104 pW
       at the operating point for ``D&!GATE&!Q`` of sg13g2_dlhq_1 at slow_1p08V_125C. Signoff's ``arcs`` check
       failed on it.
     - A transient sets each state, and the operating point of each state is computed with the transient's node
       voltages as ``.nodeset``.
     - ``signoff run signoff/sample.toml`` (leakage items of ``arcs``) and a second simulation with hand-picked
       nodesets in ``tests/test_leakage.py``.

Findings from measurement after the first landing
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R16
     - medium
     - The delay depends on how long the cell held its state before the edge, because internal nodes settle over
       tens of nanoseconds. The review (its rows M1 and C1) gave, for sg13g2_dlhq_1 at slow_1p08V_125C, D to Q
       fall, 18.6 ps slew, 1 fF: 225.7 ps after 5.5 ns of D high (the written value), 226.9 ps after 50 ns and
       228.2 ps from the DC point, which fits a time constant near 70 ns. Against a DC-start deck the earlier
       template was off by -4.43 ps (D to Q fall) and +7.32 ps (GATE to Q rise, 1 ns after D rose) at
       slow_1p08V_m40C, and by -2.09 ps and +5.77 ps at slow_1p08V_150C (``tests/test_dc_start.py`` on the
       template of commit 7563ece). A longer hold is no cure: in the review, 50 ns still left 3.7 ps of the gap
       at -40 °C.
     - Every measured edge starts from the DC operating point at its pre-edge inputs, with ``.nodeset`` values
       from a state-setting transient. One measured edge a cell copy.
     - ``test_delay_template_against_dc_start``, ``test_capacitance_template_against_dc_start`` and
       ``test_constraint_template_against_dc_start`` in ``tests/test_dc_start.py`` at slow_1p08V_m40C and
       slow_1p08V_150C, within a tenth of the arc bound (0.5% or 0.2 ps) and of the capacitance bound (0.3% or
       0.01 fF). Decks and core-seconds before and after in ``reports/performance.md``.
   * - R17
     - medium
     - A deck whose nodesets do not take (a stored state picked wrongly, or at another temperature) starts with the
       output at the other rail, and a trial of a constraint would then turn into a different trial without any
       error.
     - Every deck measures each output of every copy at its first edge against the level that the cell's logic
       model gives after the set-up, and the runner fails the run by deck name, also for a result from the cache.
     - ``test_opposite_nodesets_fail_by_deck_name`` in ``tests/test_dc_start.py``; the start-level limits in
       ``tests/test_logic.py``.
   * - R18
     - medium
     - Extrapolating a constraint linearly in the slew from its two previous entries misses badly on the kit's
       uneven grid (18.6 ps, 516 ps, 1.26 ns, 2.51 ns). On the first constraint tables of both sample cells at
       slow_1p08V_125C the start was off by 94 ps (median, 173 ps worst), so nearly every entry doubled its bracket
       and sg13g2_dfrbp_2 took 12.4 decks an entry.
     - The first row and column extrapolate against the square root of the slew (12 ps median on the same
       tables), and an inner entry adds the step of the row above to its left neighbour (5 ps median).
     - ``test_one_neighbour_then_extrapolation_along_the_first_row``,
       ``test_extrapolation_down_the_first_column_in_the_last_interval`` and
       ``test_inner_entry_takes_the_step_of_the_row_above`` in ``tests/test_search.py``. Decks per entry in
       ``reports/performance.md``.
   * - R19
     - medium
     - Removal keeps the quiet rule, and a flop in reset cannot store the opposite state, so no capture trial
       exists for it. At the written removal of sg13g2_dfrbp_2 (slow_1p08V_125C, smallest slews) Q stays quiet while
       the master nodes ``net6`` and ``net4`` spend 767 ps and 680 ps between 30% and 70% of the supply and the
       slave node ``net5`` rises to 0.48 V (the table on the DC start, -174.3 ps). On both histories the removal is
       -172.5 ps, and there ``net6`` and ``net4`` spend 730 ps and 644 ps in the recent history and 451 ps and
       350 ps in the settled one (the listed miss below, run on 2026-12-21).
     - None yet. The removal written is the metastability edge, as the flop's hold was before R11.
     - Pending ``emberlib-own:case:flop-removal-mid-supply``, and the listed miss
       ``test_removal_keeps_the_master_off_mid_supply`` in ``tests/test_constraint_decks.py``.
   * - R20
     - high
     - With the capture rule, signoff's probe 30% short of a flop's written hold might find the flop still storing
       the right data, only late, and tuning ``p`` to pass it would walk the hold back to the metastable edge (the
       review's C2).
     - ``p`` is 0.10 by definition. A hold is declared in ``[models] differs`` only where a signoff run shows
       that failure, with its figures.
     - ``signoff run signoff/sample.toml`` on the sample: every hold item of sg13g2_dfrbp_2 finds the flop working
       at the written value and disturbed 30% short (at slow_1p08V_150C, D rising, the table gives -141.2 ps, the
       cell works at -127.4 ps and is disturbed at -246.4 ps), so nothing is declared.
   * - R21
     - high
     - The plain table of an arc held the one state with the largest sum over the grid, but the slowest state of
       RESET_B to Q of sg13g2_dfrbp_2 changes across the grid (CLK low at small slews, CLK high at large ones).
       At slow_1p08V_125C, 2.51 ns slew and 46.8 fF, the plain table gave 1069 ps where the state with CLK high
       takes 1207 ps, 11% optimistic for max analysis. Signoff's arcs check re-simulated a point between the grid
       at 1.885 ns and saw 915.9 to 1031 ps against the 933.9 ps of that table, and still passed it.
     - The plain table takes the slowest state entry by entry, and each transition entry from the same state (R46
       takes the largest transition instead).
     - ``test_slowest_state_taken_entry_by_entry_in_both_orders`` in ``tests/test_characterise.py`` and
       ``test_plain_table_mixes_states_where_they_cross`` in ``tests/test_liberty.py``. Signoff's item at that
       point now reads 1031 ps against ngspice's 915.9 to 1031 ps.
   * - R22
     - medium
     - The load on the output that a deck does not measure moves the delay of the other: RESET_B to Q of
       sg13g2_dfrbp_2 at slow_1p08V_125C (``!CLK&D``, 640.8 ps, 129.6 fF) takes 931.5 ps with Q_N at 1 fF,
       933.5 ps with Q_N open and 896.5 ps with Q_N at 129.6 fF. Signoff's re-simulation, whose load on Q_N we
       have not read, gives 892.7 ps there, and its Q items of sg13g2_dfrbp_2 run 1.2% to 4.4% below our tables
       while the Q_N items agree within 1%.
     - None. The unmeasured output keeps the smallest load, the slower condition for max analysis. The price is
       margin against signoff's 5% bound, and hold analysis of a path through Q with a heavily loaded Q_N sees Q
       up to 4% faster than the table.
     - ``test_unmeasured_output_at_the_smallest_load_is_the_slower_condition`` in
       ``tests/test_second_simulation.py`` (931.5 ps against 896.5 ps), and the CI signoff run of commit 6789885.
   * - R23
     - medium
     - A CLK high pulse of the clock gate fits no pulse rule: GCLK rises on the first edge and falls on the second,
       so a trial that must switch once rejects every width, and one that ignores the fall passes a runt pulse. At
       slow_1p08V_125C and the smallest slew, a 100.4 ps pulse leaves GCLK at 0.850 V, 21% of the supply short of
       its rail, while its rise still crosses 50% in 111.1 ps, inside ``(1 + p)`` of the 112.8 ps reference.
     - A ``follow`` rule: GCLK must come within 10% of the far rail, be back at its first rail at the settle time,
       and rise within ``(1 + p)`` of its reference (a long pulse). signoff's ``arcs`` check finds no input
       sequence for this table and does not simulate it, so our checks carry it (pending
       ``emberlib-own:signoff-gap:lgcp-clock-high-pulse``).
     - ``test_follow_rule`` (both sides of the swing and delay bounds) in
       ``tests/test_negative_latch_clock_gate.py``, the own constraint check, and
       ``test_clock_gate_high_pulse_against_a_second_simulation`` in ``tests/test_second_simulation.py`` (a
       deck the test writes itself, at the written width plus and minus 5 ps; the fall table's value and half the written
       value are both caught).
   * - R24
     - medium
     - Every side state of an arc had to give both output edges, but GCLK of sg13g2_lgcp_1 rises only with GATE
       latched high while it falls with GATE high or already low. With the rise state alone, the fall table would
       leave out the state with GATE low, which is the slower one at 41 of its 49 entries at slow_1p08V_125C.
     - A side state may give one edge. Each edge's plain table holds, entry by entry, the slowest of the states that
       give it, and the Liberty comment says so.
     - ``test_rising_only_and_falling_only_states_in_both_orders`` in ``tests/test_negative_latch_clock_gate.py``.
   * - R25
     - low
     - sg13g2_dllrq_1 has an arc the architecture's table leaves out: with the latch open on D high, Q rises when
       RESET_B lets go. Without it STA has no arc from RESET_B rising to Q.
     - The arc is written, rise only, typed ``preset`` with ``positive_unate`` as the kit's Liberty types it.
       OpenSTA reads it, like ``clear``, as a set/clear arc, which it leaves out of timing unless
       ``sta::set_preset_clr_arcs_enabled 1`` is set.
     - signoff's ``arcs`` check re-simulates it at both sample corners (``reports/signoff-emberlib.md``).
   * - R26
     - medium
     - A flop with clear and preset needs ``clear_preset_var1`` and ``clear_preset_var2``, and a value taken from
       another library or from the usual "clear wins" reading would be written without a run behind it. STA
       reads Q from these when both are low, so a wrong value is a wrong level, not a wrong delay.
     - ``cells.toml`` gives two set-ups that assert RESET_B and SET_B together, one from a cleared and one from a
       preset flop, and the characteriser writes each variable from the state decks: H or L where both end at
       that rail, N where each keeps its state, and a failed run otherwise. sg13g2_sdfbbp_1 ends with Q at
       1.080 V and Q_N at 0.000 V from both states at slow_1p08V_125C and slow_1p08V_150C, so the set wins:
       ``clear_preset_var1 : "H"``, ``clear_preset_var2 : "L"``.
     - ``test_clear_preset_vars`` and ``test_clear_preset_vars_that_cannot_be_written_fail`` (just inside and just
       past 10% of the supply, a level between the rails, a history the values cannot describe) in
       ``tests/test_scan_flop.py``; signoff's ``logic`` check drives the cell through its input vectors against
       the written Liberty at both sample corners.
   * - R27
     - high
     - A constraint table took one side state, but SCE of sg13g2_sdfbbp_1 switches between two data paths, and
       with D and SCD at opposite levels Q rises in one way and falls in the other. At slow_1p08V_125C the SCE
       setup_rising rise table with SCD high (Q rises) and with D high (Q falls) differ by up to 343 ps, and
       which one is larger changes across the grid (at the smallest slews 235.4 ps against 340.3 ps). Either one
       alone would be up to 343 ps optimistic somewhere.
     - A set-up key with a suffix (``rise_2``, ``fall_capture_2``) adds a side state, and the table holds the
       largest value over all its trials at each entry; each quiet hold trial is probed at the capture value of
       its own side state. SCE has two side states an edge. For D and SCD the other data input stays low: with it
       high, both D setup tables came out the same at every entry (``reports/performance.md``).
     - ``test_side_state_keys``, ``test_second_side_state_without_a_first_fails``,
       ``test_quiet_side_state_waits_for_its_own_capture_value`` and ``test_trials_note_counts_each_trial`` in
       ``tests/test_scan_flop.py``; the Liberty comment counts the entries each trial set.


Index refinement, lattice search and the committed start
--------------------------------------------------------

These rows come from the review of the plan's index refinement (its rows M3, M4, V1 to V5 and W1 to W3) and from a
review of our change by one reviewer who had no part in it (X1 to X7), which worked its cases from the code and a
model of the committed tables and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R28
     - high
     - On the kit's index OpenSTA's bilinear reading misses between grid points while the grid points agree. At
       slow_1p08V_125C the RESET_B to Q_N rise slew of sg13g2_dfrbp_2 at 18.6 ps and 6.6 fF read 75.0 ps from our
       table against 81.6 ps from our own decks (1.61 of the bound), and six more delay and slew points of four
       cells missed by 1.04 to 1.67 times the bound (``python -m emberlib probe`` on the files of b441211). The
       setup and hold of sg13g2_dlhq_1 missed by 8.5 to 12.0 ps between grid points (the review's M3).
     - Index refinement in the release build: check points at square-root midpoints, a point added where one
       misses half the bound, in the axis whose own midpoint misses, new intervals checked in turn, at most four
       rounds, and a timing group that still misses is left out and listed. The refined index is committed beside
       the Liberty and every other build simulates exactly it.
     - ``tests/test_refine.py`` (limits just inside and just past, the axis rule with unequal misses in both orders,
       interpolation by hand, the index file) and the review's constraint points as cases of the own check.
       ``make held-out`` (``reports/held-out.md``) is not run yet, because it covers sg13g2_sdfbbp_1, which is
       out of the library; its six other points, probed on the landed tables on 2026-12-21, were all within the
       bound (worst 0.30).
   * - R29
     - high
     - Halving at arithmetic midpoints leaves 24.3, 13.9 and 7.3 ps after three rounds on the kit's sg13g2_dlhq_1
       setup curve, so the latch's constraints would be left out (the review's V1).
     - Check and split at the midpoint in the square root of the index, four rounds.
     - ``test_square_root_curve_closes_within_four_rounds`` and
       ``test_curve_that_still_misses_after_four_rounds_fails_with_its_error``; the dense study.
   * - R30
     - high
     - Refining in CI would add about 1,450 searches and take CI to about 74 minutes on two cores (the review's
       V2).
     - The release build refines and commits the index; CI simulates it and refines nothing. Only the axis whose
       own midpoint misses gains a point.
     - ``test_only_the_axis_whose_midpoint_misses_gains_a_point``; CI on two cores in ``reports/performance.md``.
   * - R31
     - high
     - A bisection that ends anywhere within 0.5 ps of the boundary depends on its start, so a rebuild in another
       order moved a recovery near -1.9 ps by a quarter and failed ``[[rebuilt]]`` (the review's V4).
     - The search runs on a fixed lattice of 0.5 ps and ends on the smallest passing lattice point. A verdict
       that contradicts an earlier one of the same entry fails the entry by name.
     - ``test_two_starts_end_on_the_same_lattice_point``, ``test_pass_below_a_fail_fails_the_entry_by_name`` and
       ``test_earlier_verdicts_carry_into_a_new_search`` in ``tests/test_search.py``; ``check-lattice`` in CI.
   * - R32
     - medium
     - Two implementations of the capture hold of sg13g2_dfrbp_2 disagreed by 7.1 to 11.2 ps at the grid corners
       (the review's M4). Measured at the largest slews at slow_1p08V_125C, the reference's history moves the
       boundary by 0.5 ps and the settle time by nothing, but Q_N moves the D fall hold by +8.0 ps (from
       -309.5 ps on Q alone to -301.5 ps), because Q_N switches on the slave node before Q does.
     - Every trial of a flop judges Q and Q_N, each against its own reference, and passes only when both pass.
       The capture reference stays from the DC point with the data long settled, judged 2 ns after the last ramp.
     - ``tests/test_capture_reference.py`` (the method against the committed hold, the moves of the other
       definitions), ``test_flop_trials_judge_both_outputs`` and ``test_either_output_pushed_out_sets_the_value``
       in ``tests/test_search.py``; the figures in ``doc/method.rst``.
   * - R33
     - high
     - Proving each rule of a flop's hold at its committed value lets the quiet trial widen its bracket toward its
       own boundary 118 ps lower, and fail after eight doublings (the review's W1).
     - A committed start proves the written value: every trial of the table passes at ``L`` and at least one fails
       at ``L - 0.5 ps``. A table with any committed value takes every rule at once at every point, so its
       entries start from each other.
     - ``test_committed_hold_proven_whichever_rule_sets_it`` (each rule larger in turn) and
       ``test_committed_value_anywhere_makes_the_whole_table_take_every_rule_at_once`` in
       ``tests/test_search.py``.
   * - R34
     - medium
     - A committed value from an older rule lies beyond eight doublings of a narrow bracket, so a correct change
       fails every entry (the review's W2).
     - When either proof trial disagrees, the entry is searched from its ordinary start with both verdicts kept.
     - ``test_committed_start_far_off_gives_the_same_lattice_point`` in ``tests/test_search.py``.
   * - R35
     - low
     - With every entry started at its committed value, a search without the lattice or with broken widening
       reproduces the committed file unseen (the review's W3).
     - ``make check`` searches one table of each sample cell from the ordinary start, rule by rule, at the kit's
       index points, and requires the committed lattice values exactly.
     - ``python -m emberlib check-lattice`` in CI (``build/reports/lattice-check.md``).
   * - R36
     - high
     - A worker on a Dask cluster with another kit or ngspice at the same path would feed the cache under the
       client's key (the review's V5).
     - None yet: every run uses the local loky pool, whose workers share the client's kit and ngspice.
     - Not built: pending ``emberlib-own:dask-workers``.
   * - R37
     - high
     - A verdict read at an off-grid point compares interpolation errors that differ between corners refined
       differently, and an arc dropped at one temperature would leave the others to win silently (the review's
       V3).
     - The verdict compares the kit's index points only, which every refined index holds, and an arc missing at
       any temperature of its supply gets no verdict.
     - ``tests/test_verdict.py``: only the kit's points are compared, a kit point a table lacks fails, an arc
       missing at one temperature and a supply with one temperature get none, unequal values in both orders of
       the corners. The supplies still without a second temperature stand in ``emberlib-own:verdict``.
   * - R38
     - high
     - CI would pass 60 minutes: the reviewer's model of the refined sample grew its constraint entries from 352
       to about 2,200, each proven with two offsets of every trial and a reference, and ``check-lattice`` searched
       190 entries rule by rule (the reviewer's X1).
     - References are shared by the entries whose switching edge has the same slew, because the reference deck
       holds that edge alone. ``check-lattice`` searches the kit's index points of its two tables only.
     - CI on two cores, recorded with its breakdown in ``reports/performance.md``: with both sample cells
       rebuilt at slow_1p08V_150C it took 60 m 59 s (f6bbd34), past the 60 minutes, so CI now rebuilds
       sg13g2_dlhq_1 alone (R47) and took 27 m 37 s (4ef0a0e).
   * - R39
     - high
     - The own check's point between grid points, the centre of the widest cell, was always a refinement check
       point already kept within 2.5 ps, and at the grid entries the second search read the very decks of the
       committed start from the cache, so only the three latch cases were independent. The review's flop hold
       point (sg13g2_dfrbp_2, D hold rise at 0.70 and 0.081 ns, -242 ps against -228 ps) was not a case (the
       reviewer's X2).
     - The own check takes a point a quarter of the way across the widest cell in the square root of both
       indices, which no check set simulates, and the flop hold point joins the cases.
     - ``test_between_point_in_the_widest_cell_by_hand`` and ``test_committed_case_points_read`` in
       ``tests/test_owncheck.py``; ``make check``.
   * - R40
     - medium
     - A check set of cell centres alone misses where the two axes' misses cancel at the centre: on the setup of
       sg13g2_dlhq_1 the axis midpoints of the first cell miss by +24.7 ps and -26.3 ps while the centre misses by
       -2.1 ps (the reviewer's X3, from a model of the committed table).
     - The constraint check set was chosen from the dense study: interval midpoints on every grid line of the
       other axis, no centres. Delays keep the midpoints on the first and last grid line.
     - ``test_production_check_set_adds_the_dense_points`` replays the recorded study.
   * - R41
     - medium
     - One refined corner of the five cells came to 6.6 hours of eight cores in the reviewer's model, against a
       2-hour target (the reviewer's X4).
     - A production check point of a constraint is not searched. Two trials, at the top of the band of half the
       bound around the interpolation and one lattice step below its bottom, place the value inside or outside
       it, and only a point that joins the grid is searched in full. References are shared as in R38.
     - ``test_decision_places_the_value_against_its_band`` and
       ``test_decision_just_inside_and_just_past_the_band`` in ``tests/test_search.py``,
       ``test_placed_check_points_split_as_values_do`` in ``tests/test_refine.py``; the release's decks and
       core-seconds in ``reports/performance.md``.
   * - R42
     - medium
     - A timing group left out after four rounds was dropped from the library and the own checks with no pending
       row, so CI passed with the arc missing (the reviewer's X5).
     - A unit test requires a pending row that names the cell, corner, group and measured error of every group a
       committed index leaves out.
     - ``test_committed_left_out_groups_are_on_the_pending_list`` and
       ``test_left_out_group_must_stand_on_the_pending_list`` in ``tests/test_refine.py``.
   * - R43
     - low
     - An index file recorded no rule of the method that refined it, so an index made under an older check set
       was read without an error, and a committed Liberty on another index than its index file left per-rule
       entries waiting for neighbours under a combined rule (the reviewer's X6).
     - The index file records the check sets, limits, rounds and digits, and a build fails by name when they
       differ from the code's. A committed table on another index than the index file fails the build by name,
       and a table with any committed value takes every rule at once.
     - ``test_index_made_by_another_method_fails`` in ``tests/test_refine.py``;
       ``test_committed_value_anywhere_makes_the_whole_table_take_every_rule_at_once`` in
       ``tests/test_search.py``.
   * - R44
     - low
     - The method said the Liberty comment gives the quiet and capture values of the first hold entry, which the
       new comment no longer writes (the reviewer's X7).
     - The method now says which trials set each entry, as the comment counts them.
     - ``test_hold_rules_named_in_the_comment`` in ``tests/test_liberty.py``.
   * - R45
     - medium
     - The plan puts a midpoint load as one more cell copy in a row's deck. A committed index would then be
       simulated in decks with other copies than the release build's, so CI's tables would differ from the
       committed ones by the time-step noise of other copies, and a check point that joins the index would be
       simulated again.
     - One deck a table point (side state, input slew and load), with a copy per output edge. The reviewer found
       no fault in it.
     - Seven one-point decks of CLK to Q of sg13g2_dfrbp_2 at slow_1p08V_125C cost 0.70 and 1.01 times the
       core-seconds of the row deck at the smallest and largest slew (``reports/performance.md``). ``[[rebuilt]]``
       in CI compares the sample with the committed files.
   * - R46
     - high
     - With each transition entry of a plain table taken from the state of the slowest delay, the table jumps where
       that state changes. RESET_B to Q_N of sg13g2_dfrbp_2 at slow_1p08V_125C and 1 fF goes from 57.8 ps (CLK
       low) to 37.1 ps (CLK high) between 0.380 ns and 0.398 ns of input slew, so its refinement still missed by
       10.4 ps after four rounds and RESET_B to Q by 2.9 ps, and both arcs were left out of the first release
       build. The dense study came to the same verdict with a 26 x 21 index.
     - Each transition entry of a plain table is the largest over the states that give the edge, a continuous
       table and the pessimistic one, while the delay stays that of the slowest state entry by entry.
     - ``test_slowest_state_taken_entry_by_entry_in_both_orders`` in ``tests/test_characterise.py`` and
       ``test_plain_point_takes_the_slowest_delay_and_the_largest_transition_in_both_orders``;
       ``test_committed_plain_tables_hold_the_slowest_state`` on the committed files; the replayed study refines
       both arcs to 7 x 8 and 7 x 9.
   * - R47
     - high
     - On the refined indices the sample no longer fits CI. A CI run on two cores (``taskset -c 0,1``, a clean
       clone of f6bbd34, which built both sample cells afresh at slow_1p08V_150C and copied the committed
       slow_1p08V_125C files) took 60 m 59 s and passed: 4 m 36 s of unit tests, 37 m 22 s of sample
       (sg13g2_dlhq_1 484 s, 855 decks; sg13g2_dfrbp_2 1755 s, 2665 decks, 3377 core-seconds), 13 m 46 s of own
       checks and 4 m 40 s of signoff. Both cells at both corners afresh would have taken about 100 minutes.
     - CI builds sg13g2_dlhq_1 afresh at slow_1p08V_150C, the extrapolated corner and the table the planted faults
       remake, and copies the committed files of the other three sample pairs beside it unchanged (``make
       sample`` says so for each file). signoff (whose ``arcs`` check simulates delay and slew on and between grid
       points), the own capacitance and constraint checks and the mapping judge all four files as before;
       ``[[rebuilt]]`` compares the sg13g2_dlhq_1 file at slow_1p08V_150C. ``check-lattice`` searches the hold
       table of sg13g2_dfrbp_2 at slow_1p08V_150C from the ordinary start and requires its committed lattice
       values, and the pulse width table of sg13g2_dlhq_1 (4 kit points) in place of its setup table (49).
     - CI time on two cores with the stage breakdown in ``reports/performance.md``. Left open (pending
       ``emberlib-own:ci-rebuild``): a change that alters the results of sg13g2_dfrbp_2, or of sg13g2_dlhq_1 at
       slow_1p08V_125C, without changing its own checks' or signoff's verdicts is not caught by CI's
       ``[[rebuilt]]``.

Two histories
-------------

These rows come from the held-out probes run at review on main 4799d96 (its rows H1 and H2) and from the review of
the two-history change by one reviewer (its rows N1 to N5), R55 from our own history study, and R66 from a review of
the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R48
     - high
     - The capture-rule hold of sg13g2_dfrbp_2 depends on the charge of the floating master node ``net9``, which
       the DC start throws away. At slow_1p08V_125C, D slew 0.4219 ns and CLK slew 0.0669 ns, the table gave
       -170.3 ps and a bisection whose state was set by a transient gave -156.0 ps; at 1.3731 and 0.9991 ns,
       -310.4 ps against -300.3 ps. The latch sg13g2_dlhq_1 held 2.9 to 7.0 ps later than its table with D
       stepped 2 ns before the trial (the review's H1).
     - Every delay, slew and constraint entry is taken over two histories, settled (the DC point) and recent
       (every node of the copy as ``.ic`` from the set-up transient, 2 ns after its last edge, without ``uic``).
       Delay and slew write the larger, a constraint the smallest lattice point at which both pass.
     - The two points as cases of the own constraint check in ``tests/cases/between-points.toml``; our own
       trial deck reproduces the review's figures, -171.5 ps settled and -156.0 ps recent at the first point
       (``doc/method.rst``, "State before the edge"); the floating-node deck tests in ``tests/test_history.py``; the
       committed table against the review's figures at both points in ``tests/test_history_cases.py``.
   * - R49
     - high
     - The reference delay has a history too. The enable setup of sg13g2_lgcp_1 at slow_1p08V_125C came out
       150.9 ps in a second bisection whose reference had GATE rising 3.5 ns before CLK, against 148.0 ps in the
       table, because ``net5`` in the GCLK stack creeps toward its DC value over microseconds after GATE rises
       (the review's H2).
     - A trial and its reference share a history: the recent reference starts 2 ns after the last set-up edge
       before its measured edge.
     - The history study: 148.0 ps settled and 154.0 ps recent at the smallest slews; the table is searched in the
       recent history there.
   * - R50
     - high
     - A set-up of one step has no edge, so its recent read equals the DC point and the study would find 0.0 ps,
       while the latch's keeper nodes float with GATE high (the review's N1).
     - Every set-up of a delay arc or a constraint trial ends with an edge of a data input (D, SCD, or GATE of the
       clock gate) to its pre-edge level, for example ``GATE=1 D=1`` then ``D=0`` for the latch's D hold rise.
       Reading ``cells.toml`` fails by name on a set-up whose last step changes no input or only a non-data input.
     - The garbled-description cases in ``tests/test_cells_corners.py``.
   * - R51
     - medium
     - A recent start of ``leakage.sp`` reads stack nodes still charging, the doubled figure of R15 (the review's
       N2).
     - Leakage and pin capacitance keep the settled history alone; the delay, constraint and state templates
       carry both.
     - ``tests/test_leakage.py`` and the capacitance check, unchanged.
   * - R52
     - medium
     - Running the own check's second search in both histories would double its trials and take CI to about 61
       minutes on two cores (the review's N3).
     - The second search runs the table's searched history, and the other history gets one trial at the lattice
       point it ends on; where that fails, the search goes on upward with both. The build works the same way. A
       committed value is proven when every history passes at ``L`` and one trial of any history fails at
       ``L - 0.5 ps``, the definition of the written value, so an entry that the other history set keeps its short
       proof instead of a search from the ordinary start.
     - The own constraint check in ``make check``; the CI time on two cores in ``reports/performance.md``.
   * - R53
     - medium
     - A table holds the slower history, so the fastest temperature of the verdict (the hold side) could flip
       between histories: D to Q fall of sg13g2_dlhq_1 is 225.0 ps at -40 °C and 225.7 ps at 125 °C after 5.5 ns
       of D high, but 229.5 and 228.2 ps from the DC point (the review's N4).
     - The study gives the history difference per table (``reports/history-study.md``), and the verdict gives
       no fastest temperature where the two fastest lie closer than it.
     - ``test_fastest_temperature_and_an_entry_inside_the_history_difference`` and
       ``test_a_table_without_a_history_row_gives_no_fastest_temperature`` in ``tests/test_verdict.py``.
   * - R54
     - low
     - 2 ns after the last edge is not the shortest real history; a D edge one setup time before CLK leaves
       ``net9`` 20 mV lower (the review's N5).
     - The study adds a read 0.2 ns after the set-up's last edge for flop holds.
     - The study's third column (``reports/history-study.md``).
   * - R55
     - high
     - The plan lets a rule whose 0.2 ns read is worse by more than 0.5 ps read its recent state there. On the hold
       of sg13g2_dfrbp_2 at slow_1p08V_125C the 0.2 ns read is 19.0 ps worse than the 2 ns one at the smallest
       slews (rise) but 16.0 ps better at the largest D slew with the smallest CLK slew (-364.0 ps against
       -348.0 ps), so a table read at 0.2 ns alone would be optimistic there by 16 ps against a history as real
       as the other.
     - A table whose 0.2 ns read is worse anywhere keeps both recent reads as histories of their own
       (``recent_reads_ns`` in ``cells.toml``, the searched read first), and every entry passes in all three.
       Both hold tables of sg13g2_dfrbp_2 take it, searched in the 0.2 ns read.
     - The history study (``reports/history-study.md``); the Liberty comment of each such table names its
       histories.
   * - R56
     - high
     - The 0.2 ns read is not always a history. The trial's first edge starts 0.1 ns after the state is read, so
       the old data edge lies about 0.3 ns before the clock edge, and on sg13g2_sdfbbp_1 at slow_1p08V_125C that is
       no more than the setup of the old edge itself at the smallest slews (SCD setup fall 324.5 ps). The study's
       0.2 ns read there puts the SCD hold rise at +13.5 ps against -189.0 ps at 2 ns, and moves the other holds
       of the scan flop by up to +66.5 ps. The holds of sg13g2_dfrbp_2 leave the old data about 100 ps more than
       its setup.
     - A short read is a history only where the old edge meets its own setup; the read must be bounded by the
       setup of the old edge. Not built: the scan flop's holds run the settled and the 2 ns recent history alone.
     - The scan flop's history study in ``reports/history-study.md`` and ``doc/method.rst`` ("History study");
       its two rows in ``signoff/pending``.
   * - R57
     - high
     - CI on two cores took 71 m 29 s on c4bbc34, past the specification's 60 minutes. The own constraint check
       searched every point from the written value plus and minus 10 ps, about ten decks an entry, and the holds of
       sg13g2_dfrbp_2, searched in one history and confirmed in two others, took 45 to 77 decks where a confirming
       trial failed. Each of the three planted faults remade the latch's GATE to Q tables, 56 decks in both
       histories, though two of them are caught by leakage.
     - The own check first proves the lattice point at or above the written value, as a rebuild proves a committed
       one (R52), and where either verdict differs it searches every history together beside the proof's verdicts,
       each step running its trials one at a time until one fails. The value it ends on is the one the search from
       10 ps either side ends on wherever pass and fail are monotonic in the offset, which every search assumes and
       checks on the verdicts it has. At the grid points of the file that CI builds, the two trials are decks
       the build ran, read from the cache, as the last two trials of the wider search were before (R39); the
       points between grid points and the cases run decks no build ran. A planted fault's build remakes only what
       its catch reads: the leakage for the dropped ``.temp`` and the swapped MOS section, the GATE to Q tables
       for the delay threshold.
     - ``test_right_written_value_is_proven``, ``test_wrong_written_value_is_searched_to_the_same_point`` and
       ``test_found_by_stands_in_the_report`` in ``tests/test_owncheck.py``, the ``beside`` cases in
       ``tests/test_search.py``; the own check on the four sample files, run both ways, in
       ``reports/performance.md``, where all 90 entries end on the lattice points of the wider search; CI on two
       cores there, 53 m 36 s on 46ce6be.
   * - R58
     - medium
     - The plan starts a corner's entries from the corner built before it at its supply, shifted by the change of
       the entry's reference delay. Predicting slow_1p08V_150C from slow_1p08V_125C on the committed files of the
       four library cells, that shift misses by a median of 8.0 to 12.0 ps a cell, no better than no shift at all
       (9.5 to 11.0 ps), because the reference delay follows the related pin while the constraints move most with
       the constrained pin's slew. Constraint searches are two thirds of a corner's decks, so the start decides
       much of its cost.
     - The first entry of a table keeps the reference delay's change. Every other entry is moved by the change
       that its finished neighbours in the grid saw between the two corners, which misses by a median of 1.0 ps
       (79% of the entries within 2.5 ps) on the same files. The entry is searched from a bracket 1 ps either
       side of its start, in one history and confirmed in the others, as every search is. Build order and supply
       rule as the plan says (V4).
     - ``tests/test_neighbour_start.py``: the corner taken (nearest temperature in both orders, never a later
       corner or another supply, a tie, a corner outside the order), the start of the first, edge and inner
       entries against hand values, waiting for neighbours, and a whole table carried with a smooth change and
       with 40 ps jumps, which ends on the same lattice points as the ordinary search; the decks an entry of the
       slow_1p08V_m40C build in ``reports/performance.md``.
   * - R66
     - low
     - The README and "Characterisation method", "State before the edge", said every constraint entry is taken
       in two histories; the D holds of sg13g2_dfrbp_2 take three, and the 0.2 ns read sets most entries.
     - Both summaries name the third history.
     - The two summaries.

Time step and references
------------------------

These rows come from one reviewer who read the specification and the changed plan (time step, per-entry reference,
performance) and ran the project's sg13g2_dlhq_1 decks moved to slow_1p08V_m40C, fast_1p65V_m40C and
fast_1p65V_150C (the review's rows H3, T1 and P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R59
     - high
     - The fix of R49 (the review's H2) covered the recent history only. In the settled history the enable setup
       of sg13g2_lgcp_1 was judged against a reference from the DC point with GATE held high, while the trial's
       GATE rises from a settled low, so ``net5`` in the GCLK stack had crept to its DC value in the reference
       and not in the trial. At slow_1p08V_125C a second bisection whose reference is the trial itself with GATE
       rising 3.5 ns before CLK gives 366.6, 367.7, 445.7 and 446.0 ps at the grid points with GATE slews of
       1.263 and 1.8324 ns and CLK slews of 0.84862 and 1.263 ns, against the written 360.0, 360.5, 440.5 and
       440.0 ps (the review's H3).
     - A switching trial's reference is the trial itself at a relaxed offset, in the same history and at the
       same slews, so every entry and history has its own reference deck (``relaxed_offset`` and
       ``classify_reference`` in ``emberlib/search.py``). The clock gate is rebuilt at both sample corners.
     - The four grid points and the point (1.9709, 1.3969 ns) at 464.0 ps as cases in
       ``tests/cases/between-points.toml``, judged by the own constraint check in ``make release-check`` and by
       ``test_committed_enable_setup_meets_the_review_second_bisection`` in ``tests/test_history_cases.py``;
       ``tests/test_reference.py`` (a trial and its reference differ only in the constrained edge's time, per
       kind, at the smallest and largest slews).
   * - R60
     - high (cost)
     - A corner of the five cells on refined indices and two histories took about a day of an eight-core machine
       (sg13g2_dfrbp_2 alone 30,729 decks at slow_1p08V_125C, the scan flop unfinished in a session), because
       every deck stepped at 1.9 ps over its whole length, also where nothing moves (the review's T1).
     - ngspice's own error control tightened to ``reltol=1e-6`` and ``trtol=1`` with a cap per template, each
       adopted after the time-step study over every template and cell at the four extreme corners: 10 ps for the
       capacitance and charge decks, where it held; the delay, state and constraint decks missed at 10 ps and
       take 1.9 ps and 0.95 ps, just below the 2 ps and 1 ps that held (``doc/method.rst``, "Time step"). The
       cost is not halved but raised. In ``make bench-step`` (every deck of the study, both settings
       alternating in one run) a trial at 0.95 ps took 2.2 times the core-seconds of the same trial at the fixed
       step, a delay deck at 1.9 ps 1.14 times, and all decks together 1.64 times; only the capacitance and
       charge decks at 10 ps are cheaper. The per-entry reference adds a deck an entry and history. This row's
       cost finding stays open: the caps that hold leave no saving to the step.
     - The time-step study (``reports/timestep-study.md``, ``doc/method.rst`` "Time step"); the comparison per
       template in ``tests/test_timestep.py``; ``make bench-step``; the rebuild's decks and core-seconds in
       ``reports/performance.md``.
   * - R61
     - high
     - At the fast corners neither setting passed 0.1 ps: a 20 ps cap put the GATE to Q fall slew at 174 ps
       input slew and 180 fF (fast_1p65V_150C) 0.170 ps off, and the 1.9 ps cap the 1 fF fall slew at
       fast_1p65V_m40C 0.191 ps off, which a study at the slow corners alone would not see (the review's P1).
     - The study at the four extreme corners including both fast ones. The 10 ps cap missed there for the
       delay (0.132 ps), constraint (2.237 ps) and state templates, which take smaller caps by name (R60).
     - The study's table at the four corners; ``test_time_error_past_a_tenth_of_a_picosecond_rejects_its_template_only``
       and the other checks of the study in ``tests/test_timestep.py``.
   * - R62
     - high
     - The committed-start proof was planned to need the searched history to fail at ``L - 0.5 ps``; where
       another history set ``L`` the searched one passes there, and every such entry would be searched again on
       every rebuild. About 9 decks an entry of the flop's holds ran in histories not searched, and an
       escalated hold entry took 45 to 77 decks (the review's P2).
     - The proof fails the combined verdict at ``L - 0.5 ps`` (as R52 has it), and a flop's holds run every
       history at each bisection step (``every_history`` and ``table_trials`` in ``emberlib/search.py``), so
       they are never escalated.
     - ``test_committed_setup_set_by_the_other_history_is_proven_not_searched``,
       ``test_committed_hold_proven_whichever_rule_sets_it`` and
       ``test_quiet_hold_waits_for_the_capture_value_and_probes_it`` in ``tests/test_search.py``; the decks an
       entry of the rebuild in ``reports/performance.md``.
   * - R63
     - medium
     - "The constrained ramp ends 2 ns before the related ramp" is a setup geometry. For the flop's capture hold
       D changing before CLK is captured and Q never switches, and for the clock gate's disable hold GATE falling
       before CLK keeps GCLK low, so every reference of those entries would fail the logic check (the review's
       P3).
     - Relaxed is defined per kind: setup and recovery, and a pulse that switches on its second edge, as
       before; a capture hold, a disable hold and a pulse that switches on its first edge start the second ramp
       2 ns after the settle time, and the reference checks that the output has settled by then.
     - ``test_reference_is_the_trial_at_a_relaxed_offset`` and ``test_relaxed_offsets_by_hand`` in
       ``tests/test_reference.py``, and the tests of ``classify_reference`` there.
   * - R64
     - medium
     - The step moves boundaries by 0.10 to 0.17 ps, so a fifth to a third of the entries cross a lattice point,
       and the new reference moves settled setups by several ps. CI's rebuilt comparison, check-lattice's exact
       values and the release record's hashes would then fail, and "the same verdict" is no criterion near a
       boundary (the review's P4).
     - The change lands with the committed files of the four library cells rebuilt at both sample corners and
       ``make release-check`` and ``make release-signoff`` run again; the study checks a boundary shift under
       0.1 ps by a fine sweep at one entry per trial template.
     - The rebuild (``reports/performance.md``), the fine sweeps of the study, CI on a clean clone.
   * - R65
     - medium (cost)
     - A corner rebuilt from committed values was estimated at 16,000 to 20,000 core-seconds for the four cells,
       and a first corner at a supply, without committed or carried starts, at about 3.5 hours of eight cores
       (the review's P5).
     - Two targets: 2 hours for a corner started from a built one at its supply, 4 hours for a first corner,
       measured from the builds' own summaries before the remaining corners are sized.
     - The rebuild's summary in ``reports/performance.md``; a first corner at a supply is not built yet.
