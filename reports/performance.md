# Performance

Figures from `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 1050e94, with the cache
empty, unless a row says otherwise. Core-seconds are the CPU time of the ngspice runs as the runner counts it.

## Decks per table kind

One delay deck gives one row of every table of an arc: a cell copy per load index, the rise sequence and then the
fall sequence. sg13g2_dlhq_1 has two arcs with a 7 x 7 grid, so each corner takes 14 delay decks.

| corner | kind | decks | core-seconds |
|---|---|---|---|
| slow_1p08V_125C | delay (D to Q, GATE to Q) | 14 | 160.6 |
| slow_1p08V_125C | capacitance (one per input pin) | 2 | 3.7 |
| slow_1p08V_125C | leakage (state transient and operating points) | 2 | 2.9 |
| slow_1p08V_150C | delay | 14 | 163.7 |
| slow_1p08V_150C | capacitance | 2 | 3.4 |
| slow_1p08V_150C | leakage | 2 | 2.7 |

sg13g2_dlhq_1 takes 167 core-seconds at slow_1p08V_125C and 170 at slow_1p08V_150C, within the design's 5
core-minutes for one cell and corner. No run needed the retry with a halved step. The wall time was 92 s and 87 s
on the two cores. The own capacitance check adds 2 decks a corner.

The 1.9 ps maximum step (design review R14) sets this cost. On a two-copy D to Q trial deck, 20 ps ran in 0.28 s
and 2 ps in 1.49 s, but 20 ps put the slew at 1 fF 22% high. The two-hour target for the full release was derived for
the coarser step and has not been measured; it will be once more cells and corners exist.

## Unchanged rebuild

A second `make sample` with the cache in place served all 36 decks of the sample from the cache and started no
ngspice run (summary line `decks 18 (0 simulated, ... 18 cached)` at each corner, in the working tree).

## CI on two cores

The stage times come from the time stamps that `make test` prints.

| stage | wall time |
|---|---|
| virtual environment and Python packages | 16 s |
| pending list and unit tests (143 tests, 62 s as pytest reports it) | 64 s |
| sample built afresh, both corners | 182 s |
| own capacitance check | 11 s |
| Yosys mapping of the latch stage | below 1 s |
| signoff, of which the three planted faults take 185 s | 189 s |
| whole `.ci/run` | 461 s |

The whole run took 461 s (7.7 minutes), against the design budget of 30 minutes and the specification's limit of
60. Each fault's build remakes 9 decks (the 7 GATE to Q decks and the 2 leakage decks at slow_1p08V_150C), so the
three faults cost about as much as the sample itself.
