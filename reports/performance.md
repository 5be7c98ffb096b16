# Performance

Core-seconds are the CPU time of the ngspice runs as the runner counts it. Each table names the run that made it and
the load beside it.

## Decks from the DC point

Every measured edge now starts from the DC operating point of its set-up, with one edge a cell copy (design review
R16). The decks got shorter, because the set-up steps before the edge are no longer simulated in every deck. Both
runs characterised sg13g2_dlhq_1 at both sample corners from an empty cache, one after the other on cores 0 and 1
(`taskset -c 0,1 python -m emberlib characterise ... --workers 2`) while the rest of the machine was idle
(load 1.1 to 1.7 from these runs), once on commit 7563ece and once on the new decks.

| corner | kind | decks before | core-seconds before | decks after | core-seconds after |
|---|---|---|---|---|---|
| slow_1p08V_125C | delay | 14 | 95.3 | 14 | 77.0 |
| slow_1p08V_125C | capacitance | 2 | 2.4 | 2 | 1.5 |
| slow_1p08V_125C | leakage and states | 2 | 1.8 | 13 | 3.6 |
| slow_1p08V_125C | whole cell | 18 | 99 | 29 | 82 |
| slow_1p08V_150C | delay | 14 | 94.1 | 14 | 75.9 |
| slow_1p08V_150C | whole cell | 18 | 98 | 29 | 81 |

The delay decks take 0.81 times the core-seconds of the old ones in the same run. The state decks (one short
transient per distinct set-up sequence) add 3.4 core-seconds a corner.

## Decks per constraint entry

Each constraint entry is a bisection to 0.5 ps with one trial deck a step, plus a reference deck shared by every
entry with the same slews. The counts come from `make liberty` on this change (both cells at both corners, 6
workers on cores 2 to 7, the other two cores busy with a second characterisation).

| cell | table | entries | decks an entry |
|---|---|---|---|
| sg13g2_dlhq_1 | D setup_falling rise and fall | 32 | 10.8 and 9.9 |
| sg13g2_dlhq_1 | D hold_falling rise and fall | 32 | 8.7 and 8.9 |
| sg13g2_dlhq_1 | GATE min_pulse_width rise | 4 | 12.2 |
| sg13g2_dfrbp_2 | D setup_rising rise and fall | 32 | 10.4 and 10.2 |
| sg13g2_dfrbp_2 | D hold_rising rise and fall (quiet and capture trials) | 32 | 12.0 and 12.3 |
| sg13g2_dfrbp_2 | RESET_B recovery_rising and removal_rising | 32 | 10.4 and 9.2 |
| sg13g2_dfrbp_2 | CLK min_pulse_width rise and fall | 8 | 12.8 and 11.8 |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width fall | 4 | 12.2 |

sg13g2_dlhq_1 takes 9.7 decks an entry and sg13g2_dfrbp_2 10.9 at both corners. The first entry of a table takes 14
or 15 decks from its wide bracket. Before the starts of design review R18, a straight extrapolation in the slew gave
11.9 decks an entry on sg13g2_dlhq_1 and 12.4 a trial on sg13g2_dfrbp_2 at slow_1p08V_125C. Searching the quiet hold
trial in full everywhere took 19.5 decks a hold entry, and trying it first at the capture value takes 12.1.

A trial deck of sg13g2_dfrbp_2 takes 0.3 to 0.8 core-seconds, from the smallest to the largest slews. One corner of
sg13g2_dfrbp_2 from an empty cache took 1282 core-seconds (837 for 1413 constraint decks with full quiet searches,
425 for 70 delay decks) in the same `make liberty` run.

## sg13g2_dllrq_1 and sg13g2_lgcp_1

Each cell and corner characterised from an empty cache in the working tree of the commit that adds them, with
`EMBERLIB_WORKERS=4 python -m emberlib characterise --cell CELL --corner CORNER --out liberty`. Two such runs shared
the machine's eight cores at a time (load average 3 to 6), so these core-seconds run high against the idle
two-core figures above.

| cell | corner | decks | core-seconds | wall | constraint decks (core-seconds) | delay decks (core-seconds) | decks an entry |
|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 | slow_1p08V_125C | 1073 | 2198 | 693 s | 1008 (1419) | 42 (749) | 9.7 |
| sg13g2_dllrq_1 | slow_1p08V_150C | 1074 | 2087 | 639 s | 1009 (1423) | 42 (638) | 9.7 |
| sg13g2_lgcp_1 | slow_1p08V_125C | 729 | 1291 | 438 s | 703 (986) | 14 (288) | 9.8 |
| sg13g2_lgcp_1 | slow_1p08V_150C | 727 | 1116 | 369 s | 701 (895) | 14 (208) | 9.7 |

sg13g2_dllrq_1 has 104 constraint entries a corner (D setup and hold, RESET_B recovery and removal, 16 each per
edge, and two pulse widths of 4) and sg13g2_lgcp_1 72. The per-table counts lie between 8.8 (the quiet holds and
removal) and 12.2 (the pulse widths) decks an entry.

## Unchanged rebuild

A second `make liberty` with the cache in place served all 3937 decks of the four cell files from the cache and
started no ngspice run (in the working tree, after the run above); the files came out unchanged.

## CI on two cores

Figures from `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 2cb6b88, with the cache empty,
while the machine's other cores were idle (load average 2.0 during the run). The stage times come from the time
stamps that `make test` prints. The same run on commit 6789885 took 31 m 19 s as well.

| stage | wall time |
|---|---|
| virtual environment and Python packages | 9 s |
| pending list and unit tests (240 tests, 67 s as pytest reports it) | 69 s |
| sample built afresh, both cells at both corners | 25 m 04 s |
| own checks of capacitance and constraints (most trial decks from the sample's cache) | 2 m 26 s |
| Yosys mapping of the latch stage and the register | 1 s |
| signoff, of which the three planted faults take 132 s | 2 m 30 s |
| whole `.ci/run` | 31 m 19 s |

The whole run is past the design budget of 30 minutes and well inside the specification's 60. The sample was not
made smaller. The sample build took 2817 core-seconds: sg13g2_dlhq_1 292 and 291 at the two corners (166 s and 162 s
wall), sg13g2_dfrbp_2 1121 and 1113 (588 s and 586 s). Of these, the constraint search took 1779 core-seconds
(3675 trial decks) and the delay decks 990 (168 decks).
