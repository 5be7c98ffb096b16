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
Every input starts low, a step changes only the inputs it names, and ``*`` marks the measured edge. Everything
before the measured step is the set-up, which puts the cell into a known state.

``emberlib.logic`` steps the cell's state group (``latch`` or ``ff`` with its clear and preset) through each
set-up, so the level of every output before the edge is known from the description alone. A set-up that leaves an
output unknown, or an arc whose measured edge does not move its output from one rail to the other, is an error when
``cells.toml`` is read. So are a ``rising_edge`` or ``falling_edge`` arc measured on the other edge of its
related pin, a latch's setup or hold against an edge that does not close the latch (for the negative enable of
sg13g2_dllrq_1 that is GATE_N rising), and a ``when`` of an arc or leakage state that does not hold after its
set-up.

The clock gate sg13g2_lgcp_1 has no latch group in Liberty: it is written as a ``statetable``. ``cells.toml``
gives its ``clock_gate`` group (type ``latch_posedge``, clock CLK, enable GATE, internal node IQ), and the logic
model is the latch that this statetable describes: open while CLK is low, taking GATE, with GCLK = CLK & IQ.

The delay arcs are:

==================  ==============  ================  ===================================================
arc                 timing_type     timing_sense      output edge set by
==================  ==============  ================  ===================================================
D to Q              combinational   positive_unate    D, with GATE high (latch open)
GATE to Q           rising_edge     non_unate         D, set while GATE is low; Q starts at the other rail
CLK to Q and Q_N    rising_edge     non_unate         D, set while CLK is low; Q starts at the other rail
RESET_B to Q        clear           positive_unate    Q falls from a stored high, in four CLK and D states
RESET_B to Q_N      preset          negative_unate    Q_N rises from a stored low, in four CLK and D states
D to Q (dllrq_1)    combinational   positive_unate    D, with GATE_N low and RESET_B high
GATE_N to Q         falling_edge    non_unate         D, set while GATE_N is high; Q starts at the other rail
RESET_B to Q        clear           positive_unate    Q falls from a stored high: latch closed on D low or
                                                      high, or open on D high
RESET_B to Q rise   preset          positive_unate    Q rises as the reset lets go of a latch open on D high
CLK to GCLK         combinational   positive_unate    rise with GATE latched high; fall with GATE high or low
==================  ==============  ================  ===================================================

For sg13g2_sdfbbp_1 they are:

==================  ==============  ================  ===================================================
arc                 timing_type     timing_sense      output edge set by
==================  ==============  ================  ===================================================
CLK to Q and Q_N    rising_edge     non_unate         the data input SCE selects, set while CLK is low,
                                                      with the other data input at each level
RESET_B to Q        clear           positive_unate    Q falls from a stored high, in eight CLK, SCE and
                                                      data states
RESET_B to Q_N      preset          negative_unate    Q_N rises, in the same eight states
SET_B to Q          preset          negative_unate    Q rises from a stored low, in eight states
SET_B to Q_N        clear           positive_unate    Q_N falls, in the same eight states
==================  ==============  ================  ===================================================

The release arc of sg13g2_dllrq_1 is typed ``preset`` because the kit's Liberty types it so (design review R25).

Decks
-----

Decks are rendered from the Jinja2 templates in ``decks/``. Every template starts with ``corner.sp``: the title
line, the three ``.lib`` lines, the cell netlist, ``.temp`` and the supplies. The cell copies, each with its own
sources, loads and nodesets, come from ``copies.sp``. A ``.control`` block sets ``num_threads=1`` and holds no
``run``, because the machine's ngspice starts two OpenMP threads otherwise.

============================  ===============================================================================
template                      one run gives
============================  ===============================================================================
``state.sp``                  every node of one copy at the end of a set-up sequence
``delay.sp``                  one point of every delay and slew table of an arc: a copy per output edge
``capacitance.sp``            rise and fall charge of one input pin, a copy per state and pin edge
``leakage.sp``                the supply current of every leakage state at its operating point
``constraint.sp``             one trial of a constraint search: the watched output's level, extreme or delay
``charge.sp``                 the logged source current for the own capacitance check (second ramp)
============================  ===============================================================================

State before the edge
~~~~~~~~~~~~~~~~~~~~~

A measured edge starts from a state that a set-up sequence has put the cell in, in one of two histories. We first
run the set-up sequence as a short transient (``state.sp``, 1 ns a step at the fastest ramp of the index) and read
every node of the cell 2 ns after the set-up's last step began (and 0.2 ns after it, for the short read below).
The measuring deck holds each input at its pre-edge level from time zero and ramps the measured input 0.1 ns into
the transient. Each copy then starts in one of these:

=========  ==========================================================================  ==========================
history    start of the copy                                                           stands for
=========  ==========================================================================  ==========================
settled    DC operating point at the pre-edge levels, the state deck's node voltages   inputs held for ever
           as ``.nodeset``, which only pick the stored state
recent     every node of the copy (internal ones too) as ``.ic`` with the state        inputs that changed just
           deck's voltages, without ``uic``                                            before the measured edge
=========  ==========================================================================  ==========================

Without ``uic``, ngspice holds each ``.ic`` node during the operating point and releases it at time zero, so a
floating node keeps the charge that the set-up's last edge coupled onto it. With ``uic`` the supplies and inputs
would start at 0 V, so it is never used.

Neither history is the slow end everywhere. A held state converges to the DC point by leakage, with a time constant
near 70 ns at 125 °C (design review R16) and longer at -40 °C, and on sg13g2_dlhq_1 at slow_1p08V_m40C the earlier
deck that put the fall of D 5.5 ns after its rise gave 225.0 ps for D to Q fall against 229.5 ps from the DC point.
There the settled history is the slower one. Floating nodes work the other way for constraints. In sg13g2_dfrbp_2
the master node ``net9`` between the transistors gated by ``clkpos`` and ``net4`` floats while CLK and ``net4`` are
low. When D falls, ``net4`` couples it down to -0.170 V, and leakage brings it back over hundreds of nanoseconds,
while the DC solve puts it at +0.049 V, the limit of a D held for ever. At the clock edge ``net9`` joins ``net6``,
which a late D is already pulling down, so the capture of the old data is slower after a recent D edge. Our own
capture trial at slow_1p08V_125C (D slew 0.4219 ns, CLK slew 0.0669 ns, 1 fF on Q and Q_N) holds at -171.5 ps
settled and -156.0 ps recent, the figures of the review's second bisection (design review R48).

So every delay, slew and constraint entry is taken in both histories, and the D holds of sg13g2_dfrbp_2 also in a
recent history read 0.2 ns after the set-up's last edge, which sets most of their entries (section "History study"
below). A delay or slew entry writes the larger of the two. A constraint entry writes the smallest lattice point at
which all its histories pass. A trial and its reference share a history, and the recent reference starts 2 ns after
the last set-up edge before its measured edge, which for a flop's setup is the constrained edge. Leakage and pin
capacitance are steady figures and keep the settled history alone (design review R51).

The recent history only differs from the settled one when the set-up ends with an edge. Every set-up of a delay
arc or a constraint trial therefore ends with an edge of a data input (D, SCD, or GATE of the clock gate) to its
pre-edge level, for example ``GATE=1 D=1`` then ``D=0`` for the latch's D hold rise, and ``cells.toml`` is rejected
by name where the last step changes no input or only another one (design review R50).

History study
~~~~~~~~~~~~~

Which history is the slower one, and by how much, we measured on every table of the four cells in the library at
slow_1p08V_125C, at the four grid corners of its refined index and its centre entry (a pulse width at both ends and
its centre), each constraint searched in each history alone (``make history-study``, run on 2026-12-21 on eight
workers, load 5 to 7, 1920 decks and 3588 core-seconds in all; ``reports/history-study.md`` has every entry). The
scan flop sg13g2_sdfbbp_1, which has no release build yet, was studied the same way on the kit's index, whose
corners a refined index keeps, and from the ordinary wide start of each constraint search (``history-study --index
kit``, run on 2026-12-21 beside the release builds and CI, load 6 to 11: 5859 decks, of which its last run, on six
workers, simulated 1611 in 4331 core-seconds and took the rest from the cache of two earlier runs on three workers,
stopped to mend the study's start and to add workers). The table gives the range of recent minus settled over the studied
entries, over every side state of an arc, and the history that is larger over them. A flop's hold is also read
0.2 ns after the set-up's last edge (the last column, against the 2 ns read).

======== =======================  ===============  =====================  ================  ==================  ==============
cell     group                    table            recent - settled (ps)  (%)               0.2 ns - 2 ns (ps)  worse
======== =======================  ===============  =====================  ================  ==================  ==============
dlhq_1   D-Q                      cell_rise        -6.53 to -2.83         -1.09% to -0.19%                      settled
dlhq_1   D-Q                      rise_transition  -0.18 to +0.00         -0.71% to +0.00%                      settled
dlhq_1   D-Q                      cell_fall        -7.39 to -3.08         -1.35% to -0.24%                      settled
dlhq_1   D-Q                      fall_transition  -0.24 to +0.00         -1.05% to +0.00%                      settled
dlhq_1   GATE-Q                   cell_rise        +5.78 to +7.83         +0.38% to +2.67%                      recent
dlhq_1   GATE-Q                   rise_transition  -0.36 to +0.00         -1.33% to +0.00%                      settled
dlhq_1   GATE-Q                   cell_fall        -1.85 to +3.23         -0.28% to +1.39%                      recent
dlhq_1   GATE-Q                   fall_transition  -0.22 to +0.00         -0.92% to +0.00%                      settled
dlhq_1   D-setup_falling          rise             -14.50 to -3.00                                              settled
dlhq_1   D-setup_falling          fall             -10.50 to -5.50                                              settled
dlhq_1   D-hold_falling           rise             +3.00 to +12.50                                              recent
dlhq_1   D-hold_falling           fall             +4.50 to +10.50                                              recent
dlhq_1   GATE-min_pulse_width     rise             +3.00 to +8.00                                               recent
dfrbp_2  CLK-Q                    cell_rise        -0.61 to +1.62         -0.08% to +0.47%                      recent
dfrbp_2  CLK-Q                    rise_transition  -0.01 to +0.02         -0.03% to +0.08%                      recent
dfrbp_2  CLK-Q                    cell_fall        +0.95 to +1.89         +0.05% to +0.63%                      recent
dfrbp_2  CLK-Q                    fall_transition  +0.00 to +0.08         +0.00% to +0.30%                      recent
dfrbp_2  CLK-Q_N                  cell_rise        +0.50 to +1.87         +0.05% to +0.63%                      recent
dfrbp_2  CLK-Q_N                  rise_transition  +0.00 to +0.51         +0.00% to +1.39%                      recent
dfrbp_2  CLK-Q_N                  cell_fall        -0.63 to +1.64         -0.09% to +0.63%                      recent
dfrbp_2  CLK-Q_N                  fall_transition  -0.01 to +0.28         -0.02% to +0.57%                      recent
dfrbp_2  RESET_B-Q                cell_fall        -6.54 to -2.03         -0.64% to -0.13%                      settled
dfrbp_2  RESET_B-Q                fall_transition  -0.01 to +0.02         -0.04% to +0.05%                      recent
dfrbp_2  RESET_B-Q_N              cell_rise        -6.55 to -2.02         -0.87% to -0.12%                      settled
dfrbp_2  RESET_B-Q_N              rise_transition  -0.02 to +0.03         -0.05% to +0.05%                      recent/settled
dfrbp_2  D-setup_rising           rise             -5.00 to +0.00                                               settled
dfrbp_2  D-setup_rising           fall             -8.00 to -3.00                                               settled
dfrbp_2  D-hold_rising            rise             +7.00 to +24.00                          -16.0 to +19.0      recent
dfrbp_2  D-hold_rising            fall             +2.00 to +18.00                          -18.5 to +8.5       recent
dfrbp_2  RESET_B-recovery_rising  rise             -5.00 to -0.50                                               settled
dfrbp_2  RESET_B-removal_rising   rise             +1.00 to +3.00                                               recent
dfrbp_2  CLK-min_pulse_width      rise             -2.00 to +1.50                                               settled
dfrbp_2  CLK-min_pulse_width      fall             -2.00 to +0.50                                               settled
dfrbp_2  RESET_B-min_pulse_width  fall             -8.50 to -2.50                                               settled
dllrq_1  D-Q                      cell_rise        -6.88 to -2.89         -1.03% to -0.19%                      settled
dllrq_1  D-Q                      rise_transition  -0.23 to +0.00         -0.71% to +0.00%                      settled
dllrq_1  D-Q                      cell_fall        -6.86 to -3.09         -1.24% to -0.24%                      settled
dllrq_1  D-Q                      fall_transition  -0.27 to +0.00         -1.07% to +0.00%                      settled
dllrq_1  GATE_N-Q                 cell_rise        -3.69 to +2.53         -0.49% to +0.82%                      settled
dllrq_1  GATE_N-Q                 rise_transition  -0.12 to +0.00         -0.37% to +0.00%                      settled
dllrq_1  GATE_N-Q                 cell_fall        +4.64 to +6.81         +0.35% to +2.09%                      recent
dllrq_1  GATE_N-Q                 fall_transition  -0.42 to +0.00         -1.52% to +0.00%                      settled
dllrq_1  RESET_B-Q                cell_fall        -2.70 to -0.11         -0.53% to -0.03%                      settled
dllrq_1  RESET_B-Q                fall_transition  -0.88 to +0.02         -1.01% to +0.00%                      settled
dllrq_1  RESET_B-Q-release        cell_rise        -2.79 to -0.22         -1.84% to -0.01%                      settled
dllrq_1  RESET_B-Q-release        rise_transition  +0.00 to +0.35         +0.00% to +0.41%                      recent
dllrq_1  D-setup_rising           rise             -10.00 to -4.00                                              settled
dllrq_1  D-setup_rising           fall             -15.50 to -3.00                                              settled
dllrq_1  D-hold_rising            rise             +4.00 to +10.00                                              recent
dllrq_1  D-hold_rising            fall             +4.00 to +12.50                                              recent
dllrq_1  RESET_B-recovery_rising  rise             -4.50 to +1.00                                               settled
dllrq_1  RESET_B-removal_rising   rise             -0.50 to +5.50                                               recent
dllrq_1  GATE_N-min_pulse_width   fall             -8.00 to -0.50                                               settled
dllrq_1  RESET_B-min_pulse_width  fall             -5.50 to -2.00                                               settled
lgcp_1   CLK-GCLK                 cell_rise        -2.91 to -0.59         -1.56% to -0.03%                      settled
lgcp_1   CLK-GCLK                 rise_transition  +0.00 to +0.13         +0.00% to +0.15%                      recent
lgcp_1   CLK-GCLK                 cell_fall        -0.16 to +0.01         -0.04% to +0.00%                      settled
lgcp_1   CLK-GCLK                 fall_transition  -0.05 to +0.02         -0.08% to +0.01%                      settled
lgcp_1   GATE-setup_rising        rise             -6.50 to +9.50                                               recent
lgcp_1   GATE-setup_rising        fall             -6.50 to -0.50                                               settled
lgcp_1   GATE-hold_rising         rise             +2.00 to +10.00                                              recent
lgcp_1   GATE-hold_rising         fall             +2.00 to +8.50                                               recent
lgcp_1   CLK-min_pulse_width      rise             -5.50 to -1.00                                               settled
lgcp_1   CLK-min_pulse_width      fall             +3.50 to +8.00                                               recent
sdfbbp_1 CLK-Q                    cell_rise        -1.93 to +2.65         -0.22% to +0.60%                      recent
sdfbbp_1 CLK-Q                    rise_transition  -0.05 to +0.00         -0.18% to +0.00%                      settled
sdfbbp_1 CLK-Q                    cell_fall        +4.02 to +5.76         +0.27% to +1.18%                      recent
sdfbbp_1 CLK-Q                    fall_transition  -0.03 to +0.00         -0.11% to +0.00%                      settled
sdfbbp_1 CLK-Q_N                  cell_rise        +4.00 to +5.80         +0.25% to +1.44%                      recent
sdfbbp_1 CLK-Q_N                  rise_transition  -0.20 to +0.00         -0.49% to +0.00%                      settled
sdfbbp_1 CLK-Q_N                  cell_fall        -2.00 to +3.09         -0.19% to +0.86%                      recent
sdfbbp_1 CLK-Q_N                  fall_transition  -0.45 to +0.00         -0.93% to +0.00%                      settled
sdfbbp_1 RESET_B-Q                cell_fall        -0.26 to +1.58         -0.06% to +0.41%                      recent
sdfbbp_1 RESET_B-Q                fall_transition  -0.01 to +0.12         -0.05% to +0.44%                      recent
sdfbbp_1 RESET_B-Q_N              cell_rise        -0.53 to +1.19         -0.07% to +0.17%                      recent
sdfbbp_1 RESET_B-Q_N              rise_transition  -0.35 to +1.15         -0.19% to +2.28%                      recent
sdfbbp_1 SET_B-Q                  cell_rise        -3.53 to -0.26         -0.47% to -0.02%                      settled
sdfbbp_1 SET_B-Q                  rise_transition  -0.77 to +0.00         -2.23% to +0.00%                      settled
sdfbbp_1 SET_B-Q_N                cell_fall        -3.78 to -0.11         -0.23% to -0.04%                      settled
sdfbbp_1 SET_B-Q_N                fall_transition  -1.03 to +0.01         -0.99% to +0.00%                      settled
sdfbbp_1 D-setup_rising           rise             -7.00 to -2.00                                               settled
sdfbbp_1 D-setup_rising           fall             -25.00 to -11.50                                             settled
sdfbbp_1 D-hold_rising            rise             +2.50 to +4.50                           -20.5 to +48.0      recent
sdfbbp_1 D-hold_rising            fall             +2.00 to +10.00                          -4.0 to +30.5       recent
sdfbbp_1 SCD-setup_rising         rise             -9.00 to -3.50                                               settled
sdfbbp_1 SCD-setup_rising         fall             -31.50 to -19.00                                             settled
sdfbbp_1 SCD-hold_rising          rise             +4.00 to +6.00                           -37.0 to +202.5     recent
sdfbbp_1 SCD-hold_rising          fall             +8.00 to +20.00                          -10.0 to +64.0      recent
sdfbbp_1 SCE-setup_rising         rise             -12.00 to -2.00                                              settled
sdfbbp_1 SCE-setup_rising         fall             -14.50 to -4.00                                              settled
sdfbbp_1 SCE-hold_rising          rise             -2.50 to +6.00                           -2.5 to +46.0       recent
sdfbbp_1 SCE-hold_rising          fall             +4.00 to +10.50                          -12.5 to +66.5      recent
sdfbbp_1 RESET_B-recovery_rising  rise             -9.50 to -5.50                                               settled
sdfbbp_1 RESET_B-removal_rising   rise             +3.50 to +8.50                                               recent
sdfbbp_1 SET_B-recovery_rising    rise             -70.50 to -9.00                                              settled
sdfbbp_1 SET_B-removal_rising     rise             +1.50 to +8.50                                               recent
sdfbbp_1 CLK-min_pulse_width      rise             -5.50 to -4.00                                               settled
sdfbbp_1 CLK-min_pulse_width      fall             -6.00 to -2.50                                               settled
sdfbbp_1 RESET_B-min_pulse_width  fall             -1.50 to +0.00                                               settled
sdfbbp_1 SET_B-min_pulse_width    fall             -3.00 to -1.50                                               settled
======== =======================  ===============  =====================  ================  ==================  ==============

Delay and slew differ by 2.7% at most, and the settled history is the slower one on the data-to-output and reset
arcs, as design review R16 found. The clock arcs of the flop and the latch's opening edge are slower in the recent
history. Constraints move by up to 24 ps. Setup, recovery and most pulse widths are larger in the settled history,
and every hold and removal is larger in the recent one, which is what the floating nodes predict. The enable setup of
the clock gate is mixed: the recent history is 6.0 ps larger at the smallest slews (148.0 ps settled, 154.0 ps
recent), because its reference CLK to GCLK delay is 1.7 ps shorter there (design review R49), and 6.5 ps smaller at
the largest CLK slew.

Each constraint table is searched in the history that the study found larger for it, which ``cells.toml`` records
as ``searched``, and is confirmed in the other history at the lattice point it ends on (below). The choice only
changes the number of decks, never the value. Delay and slew tables run both histories everywhere, so ``cells.toml``
records no table that runs one history alone.

The 0.2 ns read of the flop's hold is up to 19.0 ps later than the 2 ns read at the smallest slews and up to 18.5 ps
earlier at the largest D slew with the smallest CLK slew. A table read at 0.2 ns alone would be optimistic there
against a history just as real, so both hold tables of sg13g2_dfrbp_2 keep both recent reads as histories of their
own and every entry passes in all three (design review R55). The committed files of sg13g2_dfrbp_2 were searched
in the 2 ns read and confirmed in the others. In their own constraint check (``make release-check``) a confirming
trial failed at 13 of the 15 hold entries of both corners, each of which then searched on with all three (45 to 77
decks an entry, against 21 and 23 at the two that passed), and the study puts the 0.2 ns read later at the smallest
slews, so ``cells.toml`` now lists the 0.2 ns read first (``recent_reads_ns = [0.2, 2.0]``) and searches it. That
changes the decks and never the value, the smallest lattice point at which all three pass.

The scan flop follows the same pattern, with larger moves: the setup of SCD falls 31.5 ps earlier in the recent
history, and the recovery of SET_B 70.5 ps earlier at the largest SET_B slew with the smallest CLK slew
(1174.0 ps settled, 1103.5 ps recent). Its 0.2 ns reads move its holds by up to +202.5 ps (SCD hold rise at the
smallest slews, +13.5 ps against -189.0 ps), and that read is not a history a running design can have there. The
trial's first edge starts 0.1 ns after the state is read, so the old data edge lies about 0.3 ns before the clock
edge (more by the size of a negative hold), and at the smallest slews that is no more than the setup of the old edge
itself (the SCD setup fall is 324.5 ps recent). The old data is then captured only just, and the search pushes the
hold out until the new edge no longer disturbs it. A 0.2 ns read is a
history only where the old edge meets its own setup; the holds of sg13g2_dfrbp_2 meet it by about 100 ps (its D
setup is 193 to 219 ps at the smallest slews, against about 0.33 ns). The rule that bounds the short read by the
setup of the old edge is not built, so the scan flop's holds run the settled and the 2 ns recent history alone,
and its rows in ``signoff/pending`` say so. Its ``searched`` keys in ``cells.toml`` follow its study.

Floating nodes, whose voltage 2 ns after the set-up's last edge and at the settled DC point differ by more than 10%
of the supply, were found in every cell: ``net4``, ``net7``, ``net8`` and ``net9`` of sg13g2_dlhq_1, ``net3``,
``net7``, ``net9``, ``net10`` and ``net12`` of sg13g2_dfrbp_2, ``net59``, ``net61``, ``net89``, ``net92`` and
``net116`` of sg13g2_dllrq_1, ``net2`` and ``net4`` to ``net7`` of sg13g2_lgcp_1, and ``net1`` to ``net7``,
``net10`` and ``net12`` to ``net15`` of sg13g2_sdfbbp_1 (the largest, ``net3`` at 0.507 V after SCD falls with SCE
high against 1.080 V at the DC point). In the four cells of the library the largest moves are those of the
master nodes after a data edge, -0.170 V against +0.049 V for ``net9`` of sg13g2_dfrbp_2 and sg13g2_dlhq_1.

Each cell copy carries exactly one measured edge, so a rise and a fall sequence never share a copy. A delay deck
holds one point of an arc's tables (one side state, input slew and load) with a copy per output edge, and a
capacitance deck a copy per state and pin edge (the fall is measured from the state with the pin already high).
A point a deck keeps each table entry apart: a point that index refinement adds or checks is one more deck, and a
build that simulates a committed index runs the very decks of the release build, so it gets the same numbers.
Seven one-point decks cost 0.70 times the core-seconds of the one deck with a copy per load that we used before
at the smallest slew, and 1.01 times at the largest (``reports/performance.md``). Outputs that are not measured carry the smallest load of the index. The
measured edge is followed by a 1.5 ns window. A deck whose output has not crossed its slew thresholds and settled
within 10% of its new rail by then is run again with a 4.5 ns window, and fails if the output still has not settled.
Most outputs settle well inside the short window, which takes 0.53 times the core-seconds of the full one at the
smallest slew and load and 0.77 times at the largest (``reports/performance.md``). The transient up to the end of the short window does not depend on what follows it, so both decks give the
same values: ``test_short_window_gives_the_values_of_the_full_one`` in ``tests/test_timestep.py`` finds them within
0.01 ps at the smallest and the largest slew and load of GATE to Q of sg13g2_dlhq_1.

Every deck measures each output of every copy at the start of its first edge, and the runner fails the run, naming
the deck, when an output is more than 10% of the supply away from the level the logic model gives. A nodeset that
picks the wrong stored state therefore ends the run instead of giving a table from the other state, and a result
read from the cache is held to the same check.

Time step
~~~~~~~~~

Each template has its own transient setting, ``STEPS`` in ``emberlib/state.py``. The delay, state and constraint
templates run under ngspice's error control tightened to ``.options reltol=1e-6 trtol=1`` with a cap on the step,
so the simulator takes long steps where nothing moves and is held at the cap where edges are fast:

============================  ==========================================  ====================================
template                      setting                                     ``.tran``
============================  ==========================================  ====================================
delay, state                  reltol 1e-6, trtol 1, 1.9 ps cap            ``.tran 1.9p STOP 0 1.9p``
                              (capped1.9)
constraint (every trial)      reltol 1e-6, trtol 1, 0.95 ps cap           ``.tran 1.9p STOP 0 0.95p``
                              (capped0.95)
capacitance, charge           reltol 1e-6, trtol 1, 10 ps cap (capped)    ``.tran 1.9p STOP 0 10p``
============================  ==========================================  ====================================

The settings come from the time-step study (``python -m emberlib step-study``, ``make step-study``). It runs a fixed
list of decks, ``tests/cases/timestep-study.toml``, written from ``cells.toml`` by ``step-study --list``: for all
five cells, every arc's first side state at the smallest and largest slew with the smallest and largest load in
one deck, the set-up of each of those edges, every pin's capacitance and second capacitance deck, and every
constraint rule at the smallest and the largest slews of its index. Each runs at fast_1p65V_m40C,
fast_1p65V_150C, slow_1p08V_m40C and slow_1p08V_150C, at a 0.1 ps reference (``reltol=1e-6 trtol=1``, 0.1 ps
cap), at the fixed 1.9 ps step of the first design and under the tightened tolerances at caps of 10, 2 and 1 ps.
A constraint rule's decks are the trial at its boundary, found on the 0.5 ps lattice at the 10 ps cap, and its
reference. A setting holds a template where every delay, slew and crossing time is within 0.1 ps of the reference,
every capacitance within 0.1%, every node of a state deck within 0.1% of the supply, no run stopped with
"timestep too small", and a fine sweep of the trial's boundary (0.01 ps) moves it by less than 0.1 ps. The sweeps
run at one entry per trial rule (fast_1p65V_m40C, smallest slews) and at the twelve entries whose crossings missed
most at the 10 ps cap, each at its own corner and slews. The set-ups that the studied decks start from are the same
at every setting, so only the deck under study changes.

============  ========  ===========  =============  ============  =============  ==========
template      setting   worst time   worst          worst node    largest        holds
                        (ps)         capacitance    (% of         boundary
                                     (%)            supply)       shift (ps)
============  ========  ===========  =============  ============  =============  ==========
delay         fixed     0.206                                                    no
delay         capped    0.132                                                    no
delay         capped2   0.056                                                    yes
constraint    fixed     0.774                                     0.060          no
constraint    capped    2.237                                     0.140          no
constraint    capped2   0.336                                     0.010          no
constraint    capped1   0.087                                     0.010          yes
capacitance   fixed                  0.198                                       no
capacitance   capped                 0.066                                       yes
charge        capped                 0.021                                       yes
state         fixed                                 0.047                        yes
state         capped                                0.194                        no
state         capped2                               0.025                        yes
============  ========  ===========  =============  ============  =============  ==========

The table is that of ``reports/timestep-study.md`` (the records of the two runs on 41927a6, 16,800 decks). No run
at any setting stopped with "timestep too small". The 10 ps cap, which the first review measured on a few decks of
sg13g2_dlhq_1, misses where it is tested more widely. A 1 fF slew comes up to 0.132 ps off (SET_B to Q_N of
sg13g2_sdfbbp_1 at slow_1p08V_150C), and node ``net4`` of sg13g2_dfrbp_2, read 0.2 ns after the set-up's last
edge while it still moves, 2.1 mV off at slow_1p08V_m40C. The worst case is a trial at its boundary at the
largest slews, whose output sits on the steep part of its delay curve. There a small error is amplified into its
crossing time (2.2 ps on the CLK low pulse of sg13g2_sdfbbp_1 at slow_1p08V_m40C), and at the largest slews the
10 ps cap moves the capture-hold boundaries of the scan flop (slow_1p08V_m40C and slow_1p08V_150C) and the disable
hold of the clock gate (slow_1p08V_150C) by up to 0.14 ps. The fixed 1.9 ps step misses there too, by up to 0.77 ps in a crossing
and 0.2 ps in a 1 fF slew. The cost of each setting against the fixed step, measured with both in one run, is in
``reports/performance.md`` (``make bench-step``).

The study was run at caps of 10, 2 and 1 ps, and the first rebuild of the four library cells used the caps that held
in it, 2 ps for the delay and state decks and 1 ps for the trials. At the 1 ps cap ngspice stopped 40 of the first
2208 constraint decks of sg13g2_dfrbp_2 (its release rebuild at slow_1p08V_125C on 41927a6) with "timestep too
small" at a PWL corner after a quiet stretch, and the retry at 0.5 ps stopped as well. The hazard does not shrink
with the cap: of 81 such decks run at other caps (a short script, not committed, on one worker each), 0.9 ps stopped
17, 0.8 ps 24 and 0.7 ps 16 or 17 (two runs), while 0.95 ps and 1.9 ps stopped none. So the delay and state decks
take 1.9 ps and the trials 0.95 ps, each just below the cap that held in the study. The study has not been run again
at these two caps. Under the same tolerances a smaller cap only shortens the steps that were longer than it, and the
study's worst errors of the delay, constraint and state templates fell at each smaller cap, but the figures of the
table are those of 2 ps and 1 ps, not of the caps in use.

The tests in ``tests/test_timestep.py`` keep the comparison per template on sg13g2_dlhq_1 at slow_1p08V_150C (one
deck of each template at its setting against the reference) and test the study's own check at each limit. A
changed step moves constraint boundaries across lattice points, so every committed file is rebuilt with it.

A run that does not converge is run once more with its cap halved, and the summary counts such retries.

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

Every legal side state of an arc is simulated. The plain table (no ``when``) of each edge holds, entry by entry,
the delay of the slowest state, because STA uses it for every state, and the largest transition of the states. We
took the transition from the state of the slowest delay at first, but that table jumps where the slowest state
changes, which no bilinear reading follows: RESET_B to Q_N of sg13g2_dfrbp_2 at slow_1p08V_125C and 1 fF goes from
57.8 ps (CLK low) to 37.1 ps (CLK high) between 0.380 ns and 0.398 ns of input slew, and its refinement still missed
by 10.4 ps after four rounds. The largest transition is a continuous table and the pessimistic one. Where all states agree within the arc bound (5% or 2 ps, whichever is larger) at every entry of the delay
and slew tables, the plain table is written alone. Otherwise the per-state tables are written as well, each with
its ``when`` and ``sdf_cond``, so that min analysis (hold) can see the fastest state. The Liberty comment records
which state each plain table holds, and at how many entries.

The arcs of sg13g2_dlhq_1 and the clock arcs of sg13g2_dfrbp_2 have one legal state each (the data input decides
the output edge). A side state may give only one of the two output edges: GCLK of sg13g2_lgcp_1 rises only with
GATE latched high, but it falls with GATE high or already low, so its fall table holds the slower of two states
and its rise table the one state that gives a rise (design review R24). The reset arcs of sg13g2_dfrbp_2 are simulated with CLK and D in each of their four levels, and
the slowest state changes across the grid: with CLK low at small slews (RESET_B to Q at slow_1p08V_125C, 18.6 ps,
46.8 fF: 562 ps against 506 ps) and with CLK high at large ones (2.51 ns, 46.8 fF: 1207 ps against 1069 ps). A plain
table taken whole from one state was 11% fast there (design review R21).

Outputs that a deck does not measure carry the smallest load of the index. On sg13g2_dfrbp_2 this is the slower
condition for Q, because Q_N hangs directly on the slave node and a lightly loaded Q_N kicks that node back as it
switches. RESET_B to Q at slow_1p08V_125C (state ``!CLK&D``, 640.8 ps slew, 129.6 fF on Q) takes 931.5 ps with Q_N
at 1 fF and 896.5 ps with Q_N at 129.6 fF (design review R22).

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

Index refinement
----------------

OpenSTA reads a table bilinearly between its index points, and our tables are curved: a delay bends hardest over
the kit's wide first load interval (1 fF to 46.8 fF on sg13g2_dfrbp_2), and a constraint runs nearly straight
against the square root of the slew, not the slew. On the kit's index alone the review found RESET_B to Q_N of
sg13g2_dfrbp_2 at slow_1p08V_125C within 0.9% of ngspice at 1 fF and 46.8 fF, but 8.1% low (slew) at 6.6 fF, and
the setup and hold of sg13g2_dlhq_1 off by 8.5 to 12.0 ps between grid points while within 4.3 ps on them. So every
table keeps the kit's index points and gains the points its own checks need.

The release build (``make liberty``, ``python -m emberlib characterise --refine production``) first simulates a
timing group on the kit's index. All tables of one timing group share one index: rise and fall, delay and slew, and
every side state of an arc (so the plain table can still take the slowest state entry by entry), and both tables of
a constraint group. It then simulates check points between grid points and compares each table there with its
bilinear interpolation. A check point lies at the midpoint of an interval in the square root of the index,
``((sqrt(a) + sqrt(b)) / 2)^2``, rounded to five significant digits, which is also where a point is added. It
misses when it is further from the interpolation than half the specification's bound: 2.5% or 1 ps (the larger)
for delay and slew, 2.5 ps for constraints. The delay tables checked are every side state's and the plain table,
whose value at a check point is that of the slowest state there.

Where an interval's own midpoint misses (a check point with that axis at the midpoint and the other axis on a grid
line), the interval is split there. A cell centre that misses while neither of its intervals is split has its four
own axis midpoints simulated, and the axis whose midpoints miss by the larger share of the limit is split (both on
a tie). The new rows and columns are simulated, and the next pass checks only the new intervals. At most four
rounds split; a check that still misses after the fourth leaves the timing group out of the written library, and it
stands in ``signoff/pending`` by name with its error. A midpoint load is one more deck a side state and slew, and a
midpoint slew one more deck a side state and load. A constraint check point costs two trials (below), and when it
joins the grid its full search starts from the two offsets that placed it, whose decks it shares.

The production check sets were chosen from a dense study (``make refinement-study``): every interval midpoint on
every grid line and every cell centre of sg13g2_dfrbp_2 and sg13g2_dlhq_1 at slow_1p08V_125C, each constraint point
searched in full. Every value the study simulated is recorded in ``tests/cases/refinement/``, and
``test_production_check_set_adds_the_dense_points`` replays the record with the production sets and requires the
same index as the dense set for every timing group.

==========================  ==========================================  ========================================
table kind                  production check points                     on the study
==========================  ==========================================  ========================================
delay and slew              interval midpoints on the first and last    the dense index in all 6 groups; 160
                            grid line of the other axis                 check points against 928, 441 decks
                                                                        off the grid against 1,882 (0.23)
constraint                  interval midpoints on every grid line of    the dense index in all 9 groups; 975
                            the other axis, no cell centres             check points against 2,171, 8,401 decks
                                                                        off the grid against 30,157 (0.28)
==========================  ==========================================  ========================================

The figures on the study come from the study run of 2026-12-20 on the final code (``make refinement-study``,
23:02 to 00:01 on two workers beside the release builds, load average 8 to 10, most decks from the cache of
earlier runs) and from the refined index files of the release build. Decks count every simulation of a check point
or an added entry, from the cache or not. Both sets gave the same refined index in every group; it is also the
committed index of both cells at slow_1p08V_125C. The dense decks of a constraint are mostly the full searches of
its check points, which the production set replaces by two trials each.

Cell centres do not serve constraints, because the two axes' misses have opposite signs (a setup rises with the
constrained slew and falls with the related one) and cancel at the centre. Midpoints on the first and last lines
alone missed a point on an inner line (0.67223 ns on the related slew of the hold of sg13g2_dlhq_1). A production
check point of a constraint is not searched: two trials place its value inside or outside the band of half the bound
around the interpolation, one at the band's top and one a lattice step below its bottom. Only a point that joins the
grid is searched in full, so the index file and the Liberty comment give the largest miss left for delays and, for
constraints, the number of check points placed within half the bound.

The refined index of every timing group is written beside the Liberty, ``liberty/<corner>/<cell>.index.toml``,
with the points added, the rounds, the check points and decks spent, and the largest miss left over every check
point simulated off the final grid. The file also records the check sets, limits, rounds and digits
that made it. Every other build, the CI sample among them, reads that file and simulates exactly its points: an
index that lacks a kit point, does not rise, does not read or was made by another method fails by name, and so does
a missing file. The Liberty comment lists the points each timing group added, and ``reports/index-refinement.md``
(``make refinement-report``) sums them per cell and corner. A check point that did not join the index is never
written as an entry, so signoff's points between grid points and the review's held-out points still see points
that no table holds. Refinement is repeated at every corner, because the curvature moves with supply and
temperature, and every refined index still holds every kit point, where corners are compared with each other and
with the kit.

Mapping
-------

``make map`` has Yosys synthesise two small designs and map them with ``dfflibmap`` onto each merged sample
library: ``designs/latch_stage.v`` (two transparent latch bits) must become exactly two sg13g2_dlhq_1, and
``designs/reset_register.v`` (two register bits with an active-low asynchronous reset) exactly two
sg13g2_dfrbp_2, with no generic cell left. A library whose latch or flip-flop group Yosys cannot use fails CI.

The cells outside the sample are mapped in the unit tests (``tests/test_read_back.py``) from their committed files:
``designs/reset_latch.v`` (two latch bits, open while ``enable_n`` is low, cleared while ``reset_n`` is low) must
become exactly two sg13g2_dllrq_1, and ``designs/clock_gate_bank.v`` (four register bits loaded while ``load`` is
high) must become one sg13g2_lgcp_1, which Yosys's ``clockgate -liberty`` finds by its
``clock_gating_integrated_cell`` and ``clock_gate_*_pin`` attributes, and four sg13g2_dfrbp_2. The same tests read
the clock gate back in OpenSTA: the library loads with no warning (OpenSTA checks the statetable's inputs and
values as it reads), lists the internal node IQ, and with GATE tied low holds GCLK at 0, which it does only for a
cell whose pins carry the clock-gate attributes. For sg13g2_dllrq_1 OpenSTA reads GATE_N to Q as a latch enable arc
on the falling edge, and warns when the edge is swapped, because the enable then opens on the edge its setup
names.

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

The sample configuration plants three faults, each a patch under ``tests/faults/``. Each fault's build remakes
only what its catch reads in sg13g2_dlhq_1 at slow_1p08V_150C (``make fault-leakage``: the leakage and its state
decks; ``make fault-delay``: the GATE to Q tables), takes the other tables from the stored JSON under
``build/tables/`` and merges the result into the copy's library. Until 2026-12-21 every fault remade both, and
the two faults caught by leakage paid for 56 delay decks each in both histories (design review R57).

=================================  ===============================  ==============================================
fault                              planted in                       caught by signoff ``arcs`` on
=================================  ===============================  ==============================================
``.temp`` dropped                  ``decks/corner.sp``              leakage (the deck runs at 27 °C)
MOS section swapped to ``mos_ff``  ``decks.corner_libraries``       leakage (19 and 22 times ngspice on c4bbc34)
delay threshold from slew          ``measure.thresholds``           GATE to Q delay (20%/80% instead of 50%)
=================================  ===============================  ==============================================

Constraints
-----------

Setup, hold, recovery, removal and pulse width are found per table entry by bisection on the offset between two
input edges. ``cells.toml`` gives, for each constraint table, the output to watch and a set-up per edge (and, for a
flop's hold, a second set-up for the capture trial). The two edges come in the order that meets the constraint,
and the logic model works out what the watched output must do then: keep its level (a quiet trial) or switch on
one of the two edges (a switching trial). A description whose trial does not behave as its timing type needs is an
error when ``cells.toml`` is read.

======================  ==============================================  =============================================
timing type             offset                                          offset at which the trial passes
======================  ==============================================  =============================================
setup, recovery         constrained edge before the related edge        at least the written value
hold, removal           constrained edge after the related edge         at least the written value (may be negative)
min_pulse_width         second edge of the pin after its first          at least the written value
======================  ==============================================  =============================================

Offsets run between the input-threshold crossings (50%) of the two ramps, each at the slew of its index (``index_1`` is the
constrained pin's slew, ``index_2`` the related pin's). A pulse shorter than its ramps turns back where the two
ramps meet, so the pin never reaches the rail. The trial deck (``constraint.sp``) holds one copy in one history
(settled or recent) of its set-up, with every output at the smallest load, and reads the watched output's level at the settle time,
2 ns after the last ramp ends, and either its largest excursion from its rail (quiet) or its delay from the
switching edge and any crossing back through its threshold (switching).

A trial is judged from these measures alone:

* the output is more than 10% of the supply from the rail it must end at: it fails when it is within 10% of the
  other rail, and it is unresolved when it is between the rails;
* a quiet output passes when it never moved more than 10% of the supply;
* a switching output passes when it did not cross back and its delay is at most ``(1 + p)`` times that of its
  reference, with the push-out fraction ``p = 0.10``;
* an output that follows a pulse (the ``follow`` rule, for a pulse that the output must repeat) passes when it
  came within 10% of the far rail, is back at its first rail at the settle time, and its first edge is at most
  ``(1 + p)`` times that of its reference, a long pulse.

``cells.toml`` names the rule of each set-up by its key: ``rise`` and ``fall`` switch for setup, recovery and
pulse width and keep the output quiet for hold and removal, ``rise_capture`` and ``fall_capture`` switch on the
related edge, ``rise_quiet`` and ``fall_quiet`` keep the output quiet in a setup, and ``rise_follow`` and
``fall_follow`` follow a pulse. The logic model checks each against what the output does, and a rule that differs
from its timing type's usual one is named in the Liberty comment.

The reference of a switching trial is the trial itself at a relaxed offset: the same deck, set-up, history and
slews, with only the time of the constrained edge changed, so the reference has every edge the trial has. Relaxed
means that the constrained edge no longer moves the output:

===========================================  ====================================================================
trial                                        relaxed offset
===========================================  ====================================================================
setup, recovery, and a pulse whose output    the first ramp ends 2 ns before the second begins, and at least 3.5 ns
switches on its second edge                  before the second edge's threshold crossing
capture hold, the clock gate's disable       the second ramp begins 2 ns after the output has settled, which we
hold, and a pulse whose output switches on   take as the settle time (2 ns after the first ramp ends)
its first edge
===========================================  ====================================================================

Where the first edge switches the output, the reference deck also reads the output when the second ramp begins and
fails unless it has settled at its new level within 10% of the supply. Each entry and history therefore has its
own reference deck. The reference used to be the copy with every edge before the switching one long settled, taken
from a set-up and shared by the entries with the same switching slew. For the clock gate's enable setup that put a
DC point with GATE held high under the settled trial, whose GATE rises from a settled low, and the node ``net5`` in
the GCLK stack creeps toward its DC value over microseconds after GATE rises, so the reference was 1.6 ps shorter
and the written setup 5.2 to 7.2 ps optimistic at the grid points of design review H3. For a flop's setup the
reference is the clock to output delay with the data changed more than 3.5 ns before the clock, for a latch's setup
the data to output delay through the open latch, and for a pulse the delay under a long pulse. ``p`` is a property
of the library, written in every Liberty comment, and it is never tuned to make a check pass. An unresolved trial is run again with the settle time 2 ns
later, and a second unresolved result fails the entry with the deck named.

A flop's hold is searched under two trials, and the written value is the larger. In the quiet trial the flop already
stores the data that the clock edge captures, and Q must not move. In the capture trial it stores the opposite, so
Q must switch to the old data within ``(1 + p)`` of its reference while the data changes after the edge. The quiet
trial alone finds the edge of metastability. On sg13g2_dfrbp_2 at slow_1p08V_125C (smallest slews, D rising 158 ps
before the clock edge, just above the quiet boundary) Q stays low while the master's storage nodes ``net6`` and
``net4`` spend 472 ps and 372 ps between 30% and 70% of the supply, and from the opposite state Q does not take the
old data at all (``tests/test_constraint_decks.py``). A latch cannot hold the opposite state before it closes,
so a latch's hold keeps the quiet trial.

The histories of a flop's hold disagree so often that each bisection step runs the trial in every history at once
(three for the holds of sg13g2_dfrbp_2), and the entry passes only where all pass. A search in one history,
confirmed in the others at its boundary, failed the confirmation at every entry of the own check and then took 45
to 77 decks an entry searching on with all of them.

In a search from the ordinary start the quiet trial of a flop's hold is searched in full at the first entry of each
table. Elsewhere it is first tried at the capture value: where it passes there, its own boundary lies lower and the
capture value is written, and where it fails, the search goes on above it. On the kit's index the quiet boundary lay
50 ps to 346 ps below the capture one over every entry of both hold tables of the sample at both corners (a run with
full quiet searches, commit 6789885), so the written hold was the capture value throughout. The Liberty comment
counts, for each table, the entries that each trial set: a trial sets an entry where it fails one lattice step
below the written value.

Search
~~~~~~

Every entry is a bisection on the offset, over a fixed lattice of 0.5 ps. The search first checks its bracket,
whose ends are moved outward onto the lattice: the relaxed end must pass and the tight end must fail. An end that
gives the wrong verdict moves outward by the bracket's width, which then doubles, at most eight times in all, and
the entry fails with both ends' last results in the message. Bisection then halves the bracket on lattice points
until its two ends are one lattice step apart, and the passing end is written. Because pass and fail are monotonic
in the offset, the written value is the smallest passing lattice point whatever the start, so a rebuild with other
starts or in another order writes the same file. A search that is still wider than one step after 24 bisection
steps fails. So does an entry whose verdicts contradict each other (a pass at or below an offset where it failed),
with both offsets in the message, because its boundary is then not one offset.

The first entry of a table starts from -1 ns to 1 ns (a pulse from 1 ps to 1 ns). The rest of the first row and the
first column start 25 ps either side of their one finished neighbour, or 10 ps either side of the linear
extrapolation of their two previous entries. We extrapolate against the square root of the slew, because
constraints run nearly straight along it: on the first tables of the sample at slow_1p08V_125C a straight
extrapolation in the slew missed by 94 ps (median) and in its square root by 12 ps (design review R18). An inner
entry starts 10 ps either side of its left neighbour plus the step that the row above took between the same two
columns, which missed by 5 ps (median) on the same tables. A point that index refinement adds or checks starts
10 ps either side of the table's interpolation there. All entries whose starts are known run together in rounds,
one trial of every open entry a round.

Every table runs its search in one history, the one the history study found larger for it (``searched`` in
``cells.toml``), and ends on the smallest lattice point ``L`` at which that history passes. One trial of every other
history of the table then runs at ``L``. Where all pass, ``L`` is written. Where one fails, the entry searches on
upward from ``L`` with all its histories together, so the written value is the smallest lattice point at which every
history passes, at about one deck more an entry where the searched history was the larger one. The Liberty comment
counts, for each table, the entries that each history set.

Committed start
~~~~~~~~~~~~~~~

A build of a cell whose Liberty is committed (the CI sample, and every later release build) starts each entry at
its committed value ``L`` where the committed file holds that index point and ``L`` lies on the lattice. Every
trial of the table then runs at once, and two offsets prove the value: at ``L`` every trial of every history must
pass, and at ``L - 0.5 ps`` at least one must fail. Below ``L`` the trials run one at a time, the searched history's
switching rules first, then its quiet ones, then the other histories, until one fails, because one failure decides
it. A rule that fails there sets the value, and the Liberty comment counts these. A rule that did not set the value is not searched on its own, because its own boundary may
lie far below (a flop's quiet hold lies 50 ps to 350 ps below its capture value). When either verdict differs from
the committed file, the entry is searched again from the start it would have had without one, keeping the two
verdicts in its history, so a change that moves a boundary by hundreds of picoseconds is found in full and lands
on the same lattice point as a fresh search.

A change that moves constraint values (a new rule, model or deck) must therefore land with its release build
(``make liberty``): CI would otherwise search every entry of the refined sample tables from the ordinary start,
which does not fit its time.

Because the committed start would also hide a broken search, ``make check`` searches one table of each sample cell
from the ordinary start, rule by rule, and requires exactly the committed lattice value at every entry
(``python -m emberlib check-lattice``, GATE min_pulse_width rise of sg13g2_dlhq_1 and D hold_rising rise of
sg13g2_dfrbp_2 at slow_1p08V_150C, at the kit's index points of each).

Start from another corner
~~~~~~~~~~~~~~~~~~~~~~~~~

A cell built for the first time at a corner has no committed file to prove, so its constraint entries start from
the corner built before it at the same process and supply with the nearest temperature. The corners are built in a
fixed order (``BUILD_ORDER`` in ``emberlib/corners.py``: the two sample corners, slow_1p08V_m40C, the typical, fast
and slow_1p35V corners), and a corner never starts from a later one or from another supply, where the values lie
hundreds of picoseconds away. slow_1p08V_m40C therefore starts from slow_1p08V_125C. Only the kit's grid points
start this way, because every corner holds them. Points that refinement adds at the new corner start as they
would in any build.

The start of an entry is the other corner's value there, moved by the change between the two corners that its
finished neighbours in the grid saw: an inner entry adds the change of its left and upper neighbours less that of
the diagonal one, and the first row and column continue the step of their two previous entries. The first entry
of a table, which has no neighbour, is moved by the change of its reference delay (the clock to output delay of
the trial's switching edge) between the two corners. The entry is then searched as any other, from a bracket 1 ps
either side of that start, which the bracket check widens while it is wrong. A proof of the start as a committed
value, with every history together, took 16.5 decks an entry on the first 68 entries of sg13g2_dlhq_1 at
slow_1p08V_m40C (a stopped run on e47b1fc), because each passing step there runs every rule in every history. The
start changes the number of decks and never the written value, which is the smallest passing lattice point as
before.

We chose the change of the neighbours over the reference delay alone by predicting the committed slow_1p08V_150C
values from the committed slow_1p08V_125C ones, at the 324 kit grid entries of the four library cells after the
first entry of each table (both files as committed on d3abc15). The reference delay tracks the related pin alone,
while the constraints move most with the constrained pin's slew (the D setup fall of sg13g2_dfrbp_2 moves by
-4.5 ps at the smallest and -41.0 ps at the largest D slew, with the same 0.9 ps change of the reference delay).

==============================================  =================  =========  =========  ==============
start                                           median miss (ps)   75% (ps)   90% (ps)   within 2.5 ps
==============================================  =================  =========  =========  ==============
slow_1p08V_125C value                           11.0               19.0       26.5       11%
the same, moved by the reference delay          8.0 to 12.0 [#]_
the same, moved by the neighbours' change       1.0                1.5        7.5        79%
==============================================  =================  =========  =========  ==============

.. [#] The median of each cell, over all of its kit grid entries including the first ones.

The CI sample
~~~~~~~~~~~~~

``make sample`` builds sg13g2_dlhq_1 afresh at slow_1p08V_150C, on the committed index and from the committed start,
and copies the committed files of sg13g2_dlhq_1 at slow_1p08V_125C and of sg13g2_dfrbp_2 at both corners beside it
unchanged; signoff, the own checks and the mapping then judge all four, and signoff's ``[[rebuilt]]`` compares the
rebuilt file with the committed one. With both cells rebuilt at slow_1p08V_150C CI took 61 minutes on two cores,
and both corners afresh would take about 100 (design review R47, ``reports/performance.md``).

Both outputs of a flop
~~~~~~~~~~~~~~~~~~~~~~

Every trial of a flop (sg13g2_dfrbp_2 and sg13g2_sdfbbp_1) judges Q and Q_N, each by the rule of its trial and
against its own reference: Q_N must do the inverse of what Q does, and the trial passes only when both outputs
pass. Q_N hangs on the slave node directly and Q behind an inverter, so one output can lag where the other is
already inside its limit. The trial deck measures both outputs, so this costs no extra deck.

Capture reference
~~~~~~~~~~~~~~~~~

The reference delay of a flop's capture trial is the CLK to output delay of the trial itself with D changing 2 ns
after the output has settled (section "Constraints"), in the history of its trial. Like every trial it is judged
2 ns after the last ramp ends (the settle time). Before that the reference was the same copy with D long settled at
the old data, a deck that held the CLK edge alone, and the study below was made with it.

Design review M4 found that a second bisection put the hold of sg13g2_dfrbp_2 at slow_1p08V_125C 10.4 ps and 11.2 ps
later than our table at the largest slews. That bisection set its state by a transient and took its reference with D
changing 3.5 ns after the clock. We measured how far the capture boundary moves with each part of the definition,
one at a time, at the entry with the largest slews (2.5074 ns on D and on CLK, 1 fF on both outputs), when the
trials still judged Q alone. Each boundary is the smallest passing point of the 0.5 ps lattice. For the transient
reference, the copy runs its capture set-up as a transient in the same deck (1 ns a step at the fastest ramp, no
nodesets), the CLK ramp starts 2 ns after the last set-up edge, and D crosses its threshold 3.5 ns after CLK does.

=========================  ==============  ==========  ======  ==============  ==========  ======
variation                  D rise: ref.    hold        move    D fall: ref.    hold        move
=========================  ==============  ==========  ======  ==============  ==========  ======
table on the kit's index                   -398.27                             -309.69
Q alone (the old method)   731.41          -398.5              817.33          -309.5
transient reference        732.36          -399.0      -0.5    816.71          -309.0      +0.5
settle time 1 ns           731.41          -398.5      0.0     817.33          -309.5      0.0
settle time 4 ns           731.41          -398.5      0.0     817.33          -309.5      0.0
settle time 8 ns           731.41          -398.5      0.0     817.33          -309.5      0.0
Q_N alone                  633.32          -397.5      +1.0    695.35          -301.5      +8.0
Q and Q_N                  731.41, 633.32  -397.5      +1.0    817.33, 695.35  -301.5      +8.0
=========================  ==============  ==========  ======  ==============  ==========  ======

All figures are in ps, from one run at b441211 on two workers (213 decks, 215 s, load average 0.3 rising to 5.2
as a characterisation started beside it). The history of the reference hardly matters: the transient gives a
reference 0.95 ps longer for D rise and 0.62 ps shorter for D fall, which moves the boundary by 0.5 ps, and D
changing 3.5 ns after the clock changes the reference by less than 0.01 ps. The settle time moves nothing, because
no trial was unresolved even at 1 ns and every capture trial that failed did so on the delay limit. The quiet trial
passes at every capture boundary (its own boundary is -485.0 ps for D rise and -429.5 ps for D fall, on Q and Q_N
alike). Note that the limit is steep: near the boundary the delay of Q grows by 1.47 ps (D rise) and 1.76 ps
(D fall) for every picosecond that D comes earlier, so a 1% change of the reference moves the boundary by about
5 ps.

Q_N moved the D fall value by 8.0 ps, more than 1 ps, so a flop's trials now judge both outputs (above), and the
capture reference the method keeps is the one of the table: from the DC point, D long settled, judged 2 ns after
the last ramp, on Q and Q_N. These variations leave most of the 10.4 ps and 11.2 ps that M4 found unexplained at
this entry. ``tests/test_capture_reference.py`` repeats the method's value on both outputs against the committed
table, and the moves of the transient reference, Q alone, Q_N alone and settle times of 1 ns and 8 ns, in the
settled history.

The rest of that gap was the history of the trial itself rather than of the reference. At this entry the recent
history read 2 ns after the set-up's last edge holds 11.5 ps (D rise) and 12.0 ps (D fall) later than the settled
one, and the read at 0.2 ns 12.0 ps and 13.0 ps later (-385.5 ps and -288.5 ps), close to the 10.4 ps and 11.2 ps
that M4 found, so the written hold is now the one of the recent histories (design review R48). The table above was
measured in the settled history, and its moves hold in the others (``tests/test_capture_reference.py``, which now
takes the method's value as the smallest lattice point at which all three histories pass).

Own check
~~~~~~~~~

``make check`` repeats the search at three points of every constraint table of the sample: the entry with the
smallest slews, the entry with the largest, and the centre of the table's widest cell, which lies between grid
points. The widest cell is the one with the largest product of its widths in the square root of both indices
(the first of equal ones, by index_1 and then index_2), and its centre is the midpoint of both intervals in the
square root, the kind of point that refinement checks. There the written value is the table's bilinear
interpolation, as OpenSTA reads it. A case file (``tests/cases/between-points.toml``) adds the points between grid
points where the review found the tables on the kit's index off by 8.5 to 12.0 ps, and the two points of the flop's
capture hold where the DC start was 14.3 ps and 10.1 ps optimistic (design review R48). The second search runs
every trial of the table at once (a flop's hold passes only when both its trials pass, on both outputs) and finds
the smallest lattice point at which every history passes. It first tries to prove the lattice point at or above
the written value, as a rebuild proves a committed one: every trial of every history must pass there, and one
lattice step below the trials run one at a time until one fails. Where either verdict differs (at about half the
points between grid points, where the written value is an interpolation), it searches every history together from
those two verdicts, 2.5 ps out on the side they leave open, with the bracket check of every search widening a
bracket that is wrong, and each step runs its trials one at a time until one fails (design review R57). Each must
land within 5 ps of the written value. This is an accuracy gate: a miss fails CI.

``make release-check`` runs both own checks on the same points of the committed files of every cell built so far
at both sample corners, and writes ``reports/release-capacitance-check.md`` and
``reports/release-constraint-check.md``. It is not part of CI, which keeps the sample.

Scan flop
~~~~~~~~~

sg13g2_sdfbbp_1 captures D while SCE is low and SCD while it is high, with an active-low reset and set. A constraint
table may need more than one side state, because one state can be optimistic: a set-up key with a suffix
(``rise_2``, ``fall_capture_2``) adds a trial under another side state, and the table holds the largest value over
all its trials at each entry, as a flop's hold does over its quiet and capture trials. Each quiet hold trial is
first tried at the value of the capture trial of the same side state.

SCE has two side states an edge, with D and SCD at opposite levels in both ways, so that Q rises in one and falls
in the other. For D and SCD the input that is not selected stays low. We measured that choice first on one table:
D setup_rising at slow_1p08V_125C with SCD low and with SCD high came out the same at all 16 entries of both edges
(the bisections ended on the same offsets; one run of 658 decks, ``reports/performance.md``), so the second side
state was dropped for D and SCD.

The delay arcs from CLK take the other data input at each level (four states an arc), and the arcs from RESET_B
and SET_B take CLK, SCE and the data, D and SCD together, at each level (eight states an arc). The data that the
mux does not select is thus always at the level of the selected one in the asynchronous arcs; signoff's ``arcs``
check simulates its own side states at its grid points and compares them with the plain table.

With RESET_B and SET_B low together the Liberty needs ``clear_preset_var1`` and ``clear_preset_var2``. We take
them from simulation: ``cells.toml`` gives two set-ups that assert both, one from a cleared and one from a preset
flop (``both_asserted``), the state decks of both are run with the rest, and each of IQ and IQN (read at Q and Q_N)
is written ``H`` or ``L`` where both set-ups leave that level, ``N`` where each keeps its state, and the run fails
where an output sits between the rails or changes with its history in any other way.

The ``test_cell`` group that scan insertion reads holds the flop with ``next_state`` D, SCD as ``test_scan_in``,
SCE as ``test_scan_enable``, Q as ``test_scan_out`` and Q_N as ``test_scan_out_inverted``. OpenSTA reads these
back in ``tests/test_read_back.py``. Until the rebuild of sg13g2_sdfbbp_1 on refined indices lands, the cell is out
of the written library (``signoff/pending``), and the tests that read its committed files are listed misses.

Clock gate
~~~~~~~~~~

The generic rules do not fit every edge of the clock gate sg13g2_lgcp_1 (design review R13), so its GATE tables
each take the rule that the gate's function demands:

=======================  ===========  ==========================================================================
table                    rule         GCLK must
=======================  ===========  ==========================================================================
setup_rising, rise       switch       rise on CLK within ``(1 + p)`` of CLK to GCLK with GATE long high (enable)
setup_rising, fall       quiet        keep low while CLK rises, no glitch over 10% of the supply (disable)
hold_rising, rise        quiet        keep low while CLK is high after GATE rises late (enable)
hold_rising, fall        capture      rise on CLK within ``(1 + p)`` of its reference and stay high while GATE
                                      falls after CLK (disable)
min_pulse_width, rise    follow       follow a CLK high pulse within 10% of the supply, its rise within
                                      ``(1 + p)`` of that under a long pulse
min_pulse_width, fall    switch       rise on CLK after a low pulse in which the latch took a new high GATE
=======================  ===========  ==========================================================================

In the trials CLK stays high until the settle time, so "stays high while CLK is high" is read at the settle
time. signoff's ``arcs`` check re-simulates the enable and disable rows, and for the CLK high pulse it finds no
input sequence (GCLK follows the pulse rather than switching once), so that table is judged by our own checks
alone: the own constraint check, and a deck that ``tests/test_second_simulation.py`` writes itself, pulsing CLK at
the written width of the smallest-slew entry plus and minus 5 ps (at slow_1p08V_125C, 105.5 ps: GCLK peaks at
1.071 V at +5 ps and at 0.853 V at -5 ps, against a 0.972 V bound).

Worst-temperature verdict
-------------------------

``python -m emberlib verdict`` (``make verdict``) tells, for every table of every cell and supply, which temperature
gives the largest value, and writes ``reports/verdict.md`` and one picture a supply under ``build/reports/``. It
reads the committed Liberty of every temperature that ``corners.toml`` lists at the supply and compares the kit's
grid points alone. Every refined index holds them and every corner simulated them, so no interpolation error enters
a comparison between corners (design review V3). Largest is worst for every kind (delay, slew, setup, hold,
recovery, removal and pulse width), and values within 0.5 ps of the largest tie with it.

Per table the report gives the temperature worst at most entries and the share of each, the entries at the
smallest and largest index points with every temperature's value and the margin to the runner-up, and for delays
the fastest temperature, which hold analysis sees. The fastest temperature is withheld at an entry where the two
fastest values lie closer than the table's history difference in the history study above, because every entry
holds the larger of two histories. A table whose worst temperature changes over the grid is marked mixed. An arc
with several side states is judged on its plain table and on each state's own tables. A 150 °C value is marked
extrapolated.

A supply with a listed temperature not built, or an arc missing at any temperature of its supply, gets no verdict,
and the report names them. A file that is missing or does not read stops the command with its path, because a
verdict drawn from the temperatures that happen to be present could name the wrong one.

Kit comparison
--------------

signoff's reference check compares every entry of our Liberty with the kit's shipped Liberty at the same corner and
writes the pairs to ``models/reference.<corner>.csv`` beside its ``report.json``.
``python -m emberlib kit-comparison`` (``make kit-comparison``, after ``make release-signoff``) reads both and writes
``reports/kit-comparison.md`` and one histogram picture a corner under ``build/reports/``. Only a corner that the kit
ships can be compared, and the command fails on any other. Of the six shipped corners that ``corners.toml`` lists,
only slow_1p08V_125C is built today, so the others, typ_1p20V_25C among them, have no comparison yet.

Each row is classed by its cell, pins and timing type as ``cells.toml`` describes them, with the classes of the
worst-temperature verdict above:

================================  =========================================================================
class                             rows
================================  =========================================================================
clock to output                   ``rising_edge`` and ``falling_edge`` arcs, and any arc whose related pin is
                                  a clock of the cell (the clock gate's CLK to GCLK, typed ``combinational``)
set or reset to output            ``clear`` and ``preset`` arcs
data to output through the latch  the other delay arcs, such as D to Q of a latch
one per constraint kind           setup, hold, recovery, removal and pulse width (``min_pulse_width``), each
                                  on its own
================================  =========================================================================

For a delay or slew the error is (own - kit) / kit in percent, and a positive error means that our value is the
larger one. For a constraint it is own - kit in ps, because the kit's setup and hold often lie near zero or below
it, where a percentage means nothing. Per class the report gives the count, the median of the signed errors, the
median and the 90th percentile of their size, and the worst entry by size with its sign, cell, arc, table and
index. Delay and transition tables are given together and apart. The 90th percentile is the nearest rank, the
ceil(0.9 n)-th smallest of n sizes. The text histograms have fixed bins, each holding its lower edge, of 2% for
delays and slews, 10 ps for constraints and 100 ps for pulse widths (the kit's lie up to 3.5 ns above ours at
slow_1p08V_125C). Values more than 20 bins from zero are gathered into one bin at each end.

Note that the constraint errors compare definitions as much as values. We accept a push-out of 10% and judge both
outputs of a flop (see "Constraints" above), and the kit's rules are not published. signoff therefore reports the
median constraint error (``kit_median_error_<corner>_constraints_pct``) without judging it, and bounds only the
median of delays and slews (``kit_median_error_<corner>_plain_pct``, at most 25%). The report quotes both figures
from ``report.json`` and recomputes them from the rows, so a change in what signoff compares shows up as a
difference. It also counts signoff's re-simulated ``arcs`` items per class, at every corner signoff judged, with
their median of \|table - ngspice\| / ngspice. Where ngspice gives a range over side states, a delay is taken
against the slowest and a slew against the nearest, as in the signoff summary.

The report names the signoff run by its name, version and verdict, the SHA-256 of both files read, and whether
the Liberty files that the run lists as its inputs hold the same bytes as the committed ones. A missing reference
table, a missing column or figure, or a number that does not parse stops the command with the file and line, and
so does a row whose arc or constraint ``cells.toml`` does not describe. A class without rows is listed with a
count of 0.
