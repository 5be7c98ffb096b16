Characterisation method
=======================

emberlib simulates the kit's plain transistor netlists (``sg13g2_stdcell.spice``) in ngspice with the kit's own
device models and writes one Liberty file per cell and corner. This page explains how a table is made, so that a
number in ``liberty/`` can be traced back to the deck that produced it.

Operating points and header
---------------------------

A corner in ``corners.toml`` names its process, the three sections of ``cornerMOSlv.lib``, ``cornerRES.lib`` and
``cornerCAP.lib``, the supply, the temperature and a header source. The header source is the shipped corner whose
Liberty header we take: units, the eight threshold attributes, ``slew_derate_from_library``,
``default_max_transition`` and the table templates. ``emberlib.header`` reads these from the shipped file and checks
that every shipped corner agrees, so a threshold is never typed into the code. Index vectors come from the shipped
cell's own table of the arc where it overrides the template, and its values are never read.

The 150 °C corners lie outside the range in which the model's temperature coefficients were extracted
(SG13G2 Process Specification, section 1.2, gives -40 °C < T < 125 °C). Their Liberty comment says so, and so does
every report line drawn from them.

Cells and sequences
-------------------

``cells.toml`` describes each cell in our own words: outputs with their functions, the state group, the arcs with
their ``timing_type`` and ``timing_sense``, the states of every input for the capacitance decks and the states for
leakage. Input stimulus is written as a sequence of steps such as ``["GATE=1 D=0", "GATE=0", "D=1", "GATE=1*"]``.
Every input starts low, a step changes only the inputs it names, and ``*`` marks the measured edge. The first step
holds from time zero, so the operating point is computed in that state and a latch or flop is always written into a
known state before anything is measured.

For sg13g2_dlhq_1 the arcs are:

=============  ==============  ================  ===================================================
arc            timing_type     timing_sense      output edge set by
=============  ==============  ================  ===================================================
D to Q         combinational   positive_unate    D, with GATE high (latch open)
GATE to Q      rising_edge     non_unate         D, set while GATE is low; Q starts at the other rail
=============  ==============  ================  ===================================================

Decks
-----

Decks are rendered from the Jinja2 templates in ``decks/``. Every template starts with ``corner.sp``: the title
line, the three ``.lib`` lines, the cell netlist, ``.temp`` and the supplies. A ``.control`` block sets
``num_threads=1`` and holds no ``run``, because the machine's ngspice starts two OpenMP threads otherwise.

============================  ===============================================================================
template                      one run gives
============================  ===============================================================================
``delay.sp``                  one row of every delay and slew table of an arc: a cell copy per load index, the
                              rise sequence followed by the fall sequence
``capacitance.sp``            rise and fall charge of one input pin, a copy per state, at the smallest slew
``state.sp``                  every node of a copy per leakage state, after the set-up sequence
``leakage.sp``                the supply current of every leakage state at its operating point
``charge.sp``                 the logged source current for the own capacitance check (second ramp)
============================  ===============================================================================

Each set-up step lasts 1 ns and uses the fastest ramp of the index (31 ps). The measured step lasts its own ramp
plus a 4.5 ns window, and the output must start within 10% of one rail and end within 10% of the other, or the
deck fails. The delay decks of sg13g2_dlhq_1 run from 11 ns (D to Q, smallest slew) to 23 ns (GATE to Q, largest
slew).

Time step
~~~~~~~~~

The transient runs with ``.tran 1.9p STOP 0 1.9p``. We first tried a maximum step of 20 ps, as the architecture
proposed, on a D to Q trial deck at slow_1p08V_150C (1 fF and 300 fF loads, 31 ps input ramp) and compared it
with a run at 0.1 ps. At the 1 fF load the output edge is only 26 ps (20% to 80%) wide, and linear interpolation
between 20 ps points put the rise slew 5.7 ps (22%) high. At 5 ps the worst difference was still 0.29 ps, and at
2 ps it was 0.06 ps (fall slew at 1 fF). On the GATE to Q deck at the largest slew, 1.9 ps gave 0.06 ps at worst.
``tests/test_timestep.py`` keeps that comparison within 0.1 ps for the delay and capacitance templates.

The step is 1.9 ps rather than 2 ps because of an ngspice hazard we have not traced to its cause. With a 2 ps step,
a run sometimes stopped with "timestep too small" (a step of 2.5e-24 s) exactly at a PWL corner, at 16.179 ns on
that GATE to Q deck and at 6 ns on a sg13g2_dfrbp_2 trial, and both ran through at 1.9 ps. A run that still does
not converge is run once more with the step halved, and the summary counts such retries.

Measurement
-----------

``emberlib.measure.thresholds`` is the one accessor of the measurement thresholds. Delay runs from the input
crossing ``input_threshold_pct`` to the output crossing ``output_threshold_pct`` for the edge in question. Slew is
the time between ``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct``, divided by the derate. The input is
a straight full-swing ramp of ``slew * derate * 100 / (upper - lower)``, which is also signoff's default driver.
The Liberty writer copies the header attributes by name from the shipped file and does not go through this
accessor, so a slip in one of them shows as a disagreement with signoff's re-simulation.

Side states
~~~~~~~~~~~

Every legal side state of an arc is simulated. The plain table (no ``when``) of each edge holds the slowest state,
because STA uses it for every state. Where all states agree within the arc bound (5% or 2 ps, whichever is larger)
at every entry of the delay and slew tables, the plain table is written alone. Otherwise the per-state tables are
written as well, each with its ``when`` and ``sdf_cond``, so that min analysis (hold) can see the fastest state.
The Liberty comment records which state each plain table holds. Both arcs of sg13g2_dlhq_1 have one legal state
each (the data input decides the output edge), so its files hold plain tables only.

Pin capacitance
~~~~~~~~~~~~~~~

Input capacitance is the charge drawn from the pin's source over a full-swing ramp at the smallest slew, up to
1 ns after the ramp ends, divided by the swing. Outputs carry the smallest load. Rise and fall are measured in
every state of ``cells.toml`` and the largest of each is written, with ``capacitance`` the larger of the two.

The own check (``make check``) repeats this with a second deck that ramps the pin at the second slew index,
logs the source current and integrates it in Python. Each written ``rise_capacitance``, ``fall_capacitance`` and
``capacitance`` must lie within 3% or 0.1 fF, whichever is larger, of the second simulation. This is an accuracy
gate: a miss fails CI.

Leakage
~~~~~~~

Leakage is the supply power at the operating point of each state, and ``cell_leakage_power`` is the mean over the
states. A transient cannot give it: stack nodes such as ``net7`` of sg13g2_dlhq_1 are left floating in some states
and still move after tens of nanoseconds, so the supply current then holds charging current. In our first build
this doubled the figure for ``D&!GATE&!Q`` at slow_1p08V_125C (4225 pW against 2104 pW at the operating point),
and signoff's ``arcs`` check caught it. We therefore set each state with a transient (``state.sp``), read every
node at its end, and compute the operating point of each state with those voltages as ``.nodeset``
(``leakage.sp``).

Mapping
-------

``make map`` has Yosys synthesise ``designs/latch_stage.v`` (two transparent latch bits) and map it with
``dfflibmap`` onto each merged sample library. The check passes only when the design holds exactly two
sg13g2_dlhq_1 and no generic cell is left, so a library whose latch group Yosys cannot use fails CI.

Runner and cache
----------------

``emberlib.runner.run`` is the only place that starts ngspice. It runs decks in a ``joblib`` loky pool, each worker
in its own folder under ``build/runs/`` with the kit's ``.spiceinit`` beside the deck. The cache key is the SHA-256
of the deck text, every file that the deck reads through ``.include`` and ``.lib`` (found through the
``.spiceinit`` source path), the ``.spiceinit`` text, the OSDI files it loads and the ngspice version line. Entries
are written under a temporary name and renamed. A run fails on a non-zero exit, an ngspice error line, a failed
measure that the deck does not allow, a missing, repeated or non-finite measure, or CPU time above 1.1 times the
wall time, and the error names the deck and keeps its log under ``build/runs/failed/``. Nothing substitutes a value
for a failed run.

Planted faults
--------------

The sample configuration plants three faults, each a patch under ``tests/faults/``. Each fault's build
(``make fault-tables``) remakes only the leakage and the GATE to Q tables of sg13g2_dlhq_1 at slow_1p08V_150C,
takes the other tables from the stored JSON under ``build/tables/`` and merges the result into the copy's library.

=================================  ===============================  ==============================================
fault                              planted in                       caught by signoff ``arcs`` on
=================================  ===============================  ==============================================
``.temp`` dropped                  ``decks/corner.sp``              leakage (the deck runs at 27 °C)
MOS section swapped to ``mos_ff``  ``decks.corner_libraries``       leakage and delays
delay threshold from slew          ``measure.thresholds``           GATE to Q delay (20%/80% instead of 50%)
=================================  ===============================  ==============================================

Parts not built yet
-------------------

Constraints come with the constraint search. Two rules found in review are recorded here so that the search is
built with them (design review R11 and R13). A flop hold trial is run from both stored states: the output must keep
its level when it already holds the new data, and it must switch within ``(1 + p)`` times its relaxed-hold delay
when it starts from the opposite state; the written hold is the larger of the two, and the dense sweep uses both
trials. The clock gate sg13g2_lgcp_1 gets its own pass rules: for GATE disable setup and enable hold, GCLK must stay
low with no glitch over 10% of the supply; for enable setup and disable hold, GCLK must give a full pulse whose delay
is within ``(1 + p)`` times the reference.
