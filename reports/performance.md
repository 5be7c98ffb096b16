# Performance

Figures from `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit fa0f800, with the cache
empty, unless a row says otherwise. Core-seconds are the CPU time of the ngspice runs as the runner counts it.

## Decks per table kind

One delay deck gives one row of every table of an arc: a cell copy per load index, the rise sequence and then the
fall sequence. sg13g2_dlhq_1 has two arcs with a 7 x 7 grid, so each corner takes 14 delay decks.

| corner | kind | decks | core-seconds |
|---|---|---|---|
| slow_1p08V_125C | delay (D to Q, GATE to Q) | 14 | 160.8 |
| slow_1p08V_125C | capacitance (one per input pin) | 2 | 4.5 |
| slow_1p08V_125C | leakage (state transient and operating points) | 2 | 3.2 |
| slow_1p08V_150C | delay | 14 | 151.3 |
| slow_1p08V_150C | capacitance | 2 | 3.9 |
| slow_1p08V_150C | leakage | 2 | 2.7 |

sg13g2_dlhq_1 takes 168 core-seconds at slow_1p08V_125C and 158 at slow_1p08V_150C, within the design's 5
core-minutes for one cell and corner. No run needed the retry with a halved step. The wall time was 92 s and 84 s
on the two cores.

The 1.9 ps maximum step (design review R14) sets this cost. On a two-copy D to Q trial deck, 20 ps ran in 0.28 s
and 2 ps in 1.49 s, but 20 ps put the slew at 1 fF 22% high. The two-hour target for the full release was derived for
the coarser step and has not been measured; it will be once more cells and corners exist.

## Unchanged rebuild

A second `make sample` with the cache in place served all 36 decks of the sample from the cache and started no
ngspice run (summary line `decks 18 (0 simulated, ... 18 cached)` at each corner, in the working tree).

## CI on two cores

| stage | wall time |
|---|---|
| unit tests (137 tests, 53.7 s as pytest reports it) | about 1 min |
| sample built afresh, both corners | 176 s |
| signoff, of which the three planted faults | 187 s |
| whole `.ci/run`, with the virtual environment created | 453 s |

The whole run took 453 s (7.6 minutes), against the design budget of 30 minutes and the specification's limit of
60. Each fault's build remakes 9 decks (the 7 GATE to Q decks and the 2 leakage decks at slow_1p08V_150C), so the
three faults cost about as much as the sample itself.
