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

## sg13g2_sdfbbp_1, one table first

Before the rest of the scan flop, its D setup_rising tables at slow_1p08V_125C were searched alone from an empty
cache, with SCD low and with SCD high as two side states of every entry (`python` calling
`emberlib.search.constraint_tables` for that one constraint, 6 workers on cores 2 to 7, while CI ran on cores 0
and 1: load average 5.8 to 8).

| figure | value |
|---|---|
| decks | 658: 650 constraint decks (trials and their references) and 8 state decks |
| core-seconds | 1805 (1778 in constraint decks, 2.7 a deck) |
| wall time | 436 s |
| decks an entry | 20.1 (rise) and 20.5 (fall) for the two side states together, 10.2 a side state |

The two side states gave the same value at all 16 entries of both tables (their bisections ended on the same
offsets), so D and SCD keep one side state (the other data input low) and SCE keeps two (design review R27). A
trial deck of this cell took 2.7 core-seconds here, against 0.3 to 0.8 for sg13g2_dfrbp_2 in the idle run above,
part of it from the larger cell and part from the load; these two figures come from different loads and are not
a measured ratio.

## sg13g2_sdfbbp_1, the whole cell

Both sample corners from the cache of the one-table run above, in the working tree of the commit that adds the
cell. Each corner ran as `python -m emberlib characterise --cell sg13g2_sdfbbp_1 --corner CORNER --out liberty`,
first with 3 workers on cores 2 to 4 and 5 to 7 while CI ran on cores 0 and 1 (load 6 to 8), and, after 64 minutes,
restarted with 4 workers each on all eight cores (load about 8); the restart took every finished deck from the
cache. The first part logged only its progress, so its core-seconds are estimated from its wall time.

| figure | slow_1p08V_125C | slow_1p08V_150C |
|---|---|---|
| decks | 4023 | 4003 |
| state, delay, capacitance and leakage decks | 94, 280, 6, 1 | 94, 280, 6, 1 |
| constraint decks | 3642 | 3622 |
| constraint decks an entry (272 table entries) | 13.4 | 13.3 |
| second part: constraint decks run, core-seconds | 2120, 6774 | 2401, 7587 |
| first part: wall time on 3 workers | 64 min | 64 min |

The 280 delay decks of a corner (40 side states at 7 slews, each deck a copy per load) took about 48 minutes of
the first part on 3 workers, some 30 core-seconds a deck under that load. Per table, D, SCD, recovery, removal and
pulse widths took 8.9 to 13.2 decks an entry, and SCE, with two side states an entry, 19.9 to 23.5.

A first figure for the full release, from these runs and the ones above, each under its own load: one corner of
all five cells is about 7800 decks (sg13g2_dlhq_1 and sg13g2_dfrbp_2 about 1970, sg13g2_dllrq_1 1074,
sg13g2_lgcp_1 728, sg13g2_sdfbbp_1 about 4010), of which the scan flop is half the decks and, at 2.7 to 3.2
core-seconds a constraint deck and about 30 a delay deck, most of the core-seconds: the sum is 20,000 to 25,000
core-seconds a corner under these loads (about 19,000 of them the scan flop), so the thirteen corners need 70 to 90
core-hours, 9 to 11 hours of an eight-core machine. This is an estimate for planning, with the loads named above; no corner beyond the two sample
ones was run.

## One deck a table point

The characteriser now simulates each delay table point (side state, input slew and load) in a deck of its own, with
a copy per output edge, instead of one deck a slew with a copy per load. The measurement rendered CLK to Q of
sg13g2_dfrbp_2 at slow_1p08V_125C both ways with `emberlib.characterise.delay_deck` and ran each through
`emberlib.runner.run` with one worker and an empty cache, on the working tree of this change before the release
build started (load average 1.3).

| input slew | one deck, a copy per load (core-seconds) | seven one-point decks (core-seconds) | ratio |
|---|---|---|---|
| 18.6 ps | 18.79 | 13.24 | 0.70 |
| 2.507 ns | 23.25 | 23.53 | 1.01 |

## The short delay window

A delay deck now ends 1.5 ns after its measured ramp, and only a deck whose output has not settled by then is run
again with the old 4.5 ns. Two decks of RESET_B to Q of sg13g2_dfrbp_2 at slow_1p08V_125C (state `!CLK&!D`), run
one after the other with one worker under a load average of 7.8, gave the same delay and slew to the printed seven
digits with both windows.

| slew, load | 4.5 ns window (core-seconds) | 1.5 ns window (core-seconds) | ratio |
|---|---|---|---|
| 18.6 ps, 1 fF | 1.15 | 0.61 | 0.53 |
| 2.507 ns, 0.6 pF | 1.69 | 1.30 | 0.77 |

## Index refinement

The dense study and the production check sets, from the study run of 2026-12-20 (`make refinement-study`, 23:02 to
00:01 on two workers beside the release builds, load average 8 to 10) and the refined index files that the release
build wrote for the same cells at slow_1p08V_125C. Decks count every simulation of a check point or of an added
entry off the kit's grid, served from the cache or not; both sets refined every timing group to the same index.

| cell | table kind | dense check points | production check points | dense decks off the grid | production decks off the grid | ratio |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | delay and slew | 292 | 52 | 292 | 66 | 0.23 |
| sg13g2_dlhq_1 | constraint | 561 | 261 | 7199 | 1949 | 0.27 |
| sg13g2_dfrbp_2 | delay and slew | 636 | 108 | 1590 | 375 | 0.24 |
| sg13g2_dfrbp_2 | constraint | 1610 | 714 | 22958 | 6452 | 0.28 |

The release build on refined indices (`python -m emberlib characterise --cell CELL --corner CORNER --refine
production --out liberty`, one run a cell and corner, several at once on the eight cores, load average 8 to 11
throughout) ran on 2026-12-20 and 2026-12-21. The environment restarted at 23:00, and at 00:54 a kill meant for two runs ended all
then going; each was started again: the deck cache served every deck finished before, so the run
that wrote a file simulated only what was left. Decks count every deck of the build, from the cache or not; the
core-seconds and wall time are those of the run that wrote the file, and the core-seconds of the decks it took from
the cache were spent in earlier runs of the same builds, whose totals were not printed.

| cell | corner | decks of the build | simulated by the run that wrote it | its core-seconds | its wall time | workers |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | 2007 | 22 | 32 | 55 s | 2 |
| sg13g2_dlhq_1 | slow_1p08V_150C | 2033 | 506 | 381 | 271 s | 2 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | 6502 | 2 | 2 | 102 s | 2 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | 11497 | 670 | 774 | 1013 s | 1 |
| sg13g2_dllrq_1 | slow_1p08V_125C | 6176 | 5252 | 4426 | 2915 s | 2 |
| sg13g2_dllrq_1 | slow_1p08V_150C | 6530 | 1521 | 1368 | 666 s | 4 |
| sg13g2_lgcp_1 | slow_1p08V_125C | 5301 | 3090 | 2461 | 2647 s | 1 |
| sg13g2_lgcp_1 | slow_1p08V_150C | 4808 | 2773 | 2218 | 2386 s | 1 |

The decks of a build depend on its starts: a group whose committed file held the kit's points started each of them
at its committed value, so sg13g2_dlhq_1 at slow_1p08V_125C took 2007 decks where the same build from the dense
study's cache without committed starts took 4282 (2836 simulated, 1607 core-seconds, 469 s on four workers, load
about 8). sg13g2_sdfbbp_1 is not in the table: its builds at both corners were in the third of four refinement
rounds (2,460 and 2,189 check points) when this change was committed, and the scan flop is out of the library until
they land (`signoff/pending`).

## Unchanged rebuild

A second `make liberty` with the cache in place served all 3937 decks of the four cell files from the cache and
started no ngspice run (in the working tree, after the run above); the files came out unchanged.

## CI on two cores

Each figure is from `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone, with the cache empty. The
stage times come from the time stamps that `make test` prints.

Commit f6bbd34 built both sample cells afresh at slow_1p08V_150C on the refined indices and copied the committed
slow_1p08V_125C files. It passed (SIGNOFF PASS) but took 60 m 59 s, past the specification's 60 minutes. The other
six cores ran two release builds of sg13g2_sdfbbp_1 (niced) until 02:12, 17 minutes into the run, and were idle
after it.

| stage | wall time |
|---|---|
| virtual environment and Python packages | 31 s |
| pending list and unit tests (412 passed, 6 listed misses; 273 s as pytest reports it) | 4 m 36 s |
| sample: sg13g2_dlhq_1 afresh (855 decks, 890 core-seconds, 484 s) and sg13g2_dfrbp_2 afresh (2665 decks, 3377 core-seconds, 1755 s) at slow_1p08V_150C | 37 m 22 s |
| own checks of capacitance and constraints on all four files, and check-lattice | 13 m 46 s |
| Yosys mapping | 4 s |
| signoff, of which the three planted faults take 220 s | 4 m 40 s |
| whole `.ci/run` | 60 m 59 s |

So CI now rebuilds sg13g2_dlhq_1 at slow_1p08V_150C alone and judges the other three sample files as committed
(design review R47):

Commit 4ef0a0e, the other cores idle (the two release builds of sg13g2_sdfbbp_1 paused for the run; load average
0.7 at its start), passed (SIGNOFF PASS) in 27 m 37 s:

| stage | wall time |
|---|---|
| virtual environment and Python packages | 24 s |
| pending list and unit tests (412 passed, 6 listed misses; 242 s as pytest reports it) | 4 m 05 s |
| sample: sg13g2_dlhq_1 afresh at slow_1p08V_150C (855 decks, 680 core-seconds, 365 s), three files copied | 6 m 08 s |
| own checks of capacitance and constraints on all four files, and check-lattice | 12 m 54 s |
| Yosys mapping | 2 s |
| signoff, of which the three planted faults take 197 s | 4 m 04 s |
| whole `.ci/run` | 27 m 37 s |

The same sg13g2_dlhq_1 build took 484 s in the run on f6bbd34, while the other cores were busy, against 365 s here.

## Two histories

Every delay, slew and constraint entry is now taken in a settled and a recent history (design review R48).

A delay deck holds a copy per output edge and history, so the number of delay decks is unchanged and each deck is
larger. Three points of CLK to Q of sg13g2_dfrbp_2 at slow_1p08V_125C (smallest, middle and largest slew and load),
each run with the settled history alone and with both, one after the other on one worker with an empty cache (a
short script, not committed, that renders `emberlib.characterise.delay_deck` both ways and runs it through
`emberlib.runner.run`, in the working tree of this change while release builds kept the other cores busy, load
average about 8), took 12.8 core-seconds with one history and 23.9 with both, a ratio of 1.87.

A constraint entry is searched in one history and confirmed in the other (or, for the hold of sg13g2_dfrbp_2, in two
others) with one trial per rule at the value found, and searched on upward with all of them where that fails.

The history study at slow_1p08V_125C (`make history-study`, eight workers, load average 5 to 7):

| cell | decks | simulated | core-seconds | wall |
|---|---|---|---|---|
| sg13g2_dlhq_1 | 294 | 276 | 407 | 90 s |
| sg13g2_dfrbp_2 | 812 | 759 | 2021 | 327 s |
| sg13g2_dllrq_1 | 481 | 446 | 722 | 131 s |
| sg13g2_lgcp_1 | 333 | 305 | 437 | 89 s |

The release build on both histories (`python -m emberlib characterise --cell CELL --corner CORNER --refine
production --from-index --out liberty`, four workers each, two builds at once on the eight cores, the deck cache
outside the work tree) ran on 2026-12-21. The first six ran from 06:25 to 10:03 at a load average of about 15; the
two builds of sg13g2_dfrbp_2 stopped when that session ended and were started again at 11:35, at a load average of
6 to 11 (the scan flop's history study and the own checks beside them). The run that wrote each file of
sg13g2_dfrbp_2 took 18,479 and 18,345 decks from the cache of the stopped run and the study; its core-seconds are
those of the decks it simulated. The old decks are those of the build on one history in the table above.

| cell | corner | decks of the build | before, one history | simulated by the run that wrote it | its core-seconds | its wall time | constraint decks in a history not searched |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | 4462 | 2007 | 4278 | 5342 | 2429 s | not printed by that build |
| sg13g2_dlhq_1 | slow_1p08V_150C | 4762 | 2033 | 4667 | 5863 | 2673 s | not printed by that build |
| sg13g2_dfrbp_2 | slow_1p08V_125C | 30729 | 6502 | 12250 | 23858 | 7585 s | 8766 of 29630 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | 29354 | 11497 | 11009 | 21479 | 6928 s | 8519 of 28255 |
| sg13g2_dllrq_1 | slow_1p08V_125C | 6617 | 6176 | 6534 | 9849 | 5342 s | 726 of 5988 |
| sg13g2_dllrq_1 | slow_1p08V_150C | 6981 | 6530 | 6886 | 10282 | 5504 s | 773 of 6349 |
| sg13g2_lgcp_1 | slow_1p08V_125C | 6581 | 5301 | 6410 | 9065 | 5040 s | 826 of 6336 |
| sg13g2_lgcp_1 | slow_1p08V_150C | 6276 | 4808 | 6147 | 8825 | 4865 s | 770 of 6030 |

Most of the growth is not the confirming trials of the other history, which are 12% to 13% of the constraint decks
of the latch and the clock gate and 30% of the flop's (whose holds run three histories): an entry whose committed
value no longer passes in both histories is searched again from its ordinary start, and the holds of every cell
moved (by up to +37.0 ps on sg13g2_dfrbp_2). The D-hold_rising table of sg13g2_dfrbp_2 took 25,982 of the 30,729
decks at slow_1p08V_125C, where the confirming round of the build added four D slews and one CLK slew to its index
(three and one at slow_1p08V_150C), each new interval checked in turn.

## CI on two cores, two histories

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of c4bbc34, the cache empty, started 14:18:08 on
2026-12-21 while the two release builds of sg13g2_sdfbbp_1 ran on the other six cores (three workers each, load
average 7 to 8). It passed (SIGNOFF PASS) but took 71 m 29 s, past the specification's 60 minutes:

| stage | wall time |
|---|---|
| virtual environment and Python packages | 32 s |
| pending list and unit tests (495 passed, 6 listed misses; 624 s as pytest reports it) | 10 m 28 s |
| sample: sg13g2_dlhq_1 afresh at slow_1p08V_150C, three files copied | 11 m 39 s |
| own checks of capacitance and constraints on all four files, and check-lattice (480 decks for its 32 entries) | 35 m 42 s |
| Yosys mapping | 4 s |
| signoff, of which the three planted faults take 714 s | 13 m 04 s |
| whole `.ci/run` | 71 m 29 s |

Against the run on 4ef0a0e (27 m 37 s, the other cores idle) every stage that simulates grew: the delay decks hold
a copy per history, a constraint entry confirms its value in the other histories, and the holds of sg13g2_dfrbp_2
run three. In the own check, 13 of the 15 hold entries of sg13g2_dfrbp_2 failed their confirming trial and searched
on with all three histories (45 to 77 decks an entry). Listing the 0.2 ns read first, so that it is the one searched
(`doc/method.rst`, "History study"), is the first cut. Until CI was back within 60 minutes (below), `signoff/pending`
held the row `emberlib-own:ci-time`.

With the 0.2 ns read of the flop's holds searched first (7ac00a2), `make check` alone ran on a clean clone on two
cores (`taskset -c 0,1`, the other cores idle, load average 2 to 3), the sample's files copied from `liberty/` in
place of `make sample`, so that no deck came from the sample's cache. It passed with the same worst figures and took
27 m 00 s. The decks of sg13g2_dfrbp_2 against the CI run above:

| part | CI run on c4bbc34 | 7ac00a2 |
|---|---|---|
| own constraint check, slow_1p08V_125C | 656 | 492 |
| own constraint check, slow_1p08V_150C | 568 | 378 |
| check-lattice, both tables | 536 | 394 |

The whole of `.ci/run` has not been timed on 7ac00a2.

## The own check proven first

The own constraint check now first proves the lattice point at or above the written value and, where the proof
disagrees, searches every history together beside its two verdicts (design review R57). It ran on the four sample
files (the committed ones, copied to `build/liberty`) with `EMBERLIB_WORKERS=2 taskset -c 6,7 python -m emberlib
check-constraints` and an empty cache, once with the proof followed by the old search from the written value plus
and minus 10 ps, and once as landed, one after the other on 2026-12-21 while the two release builds of
sg13g2_sdfbbp_1 ran on cores 2 to 7 (load average 8 to 10). The decks of the check in the CI run on c4bbc34 are
beside them. All 90 entries ended on the same lattice point in all three runs.

| cell | corner | entries | decks, CI run on c4bbc34 | proof, then 10 ps either side | as landed | proven |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | 18 | 180 | 137 | 111 | 11 |
| sg13g2_dlhq_1 | slow_1p08V_150C | 15 | 149 | 81 | 73 | 13 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | 30 | 656 | 408 | 286 | 20 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | 27 | 568 | 267 | 219 | 19 |
| all four | | 90 | 1553 | 893 | 689 | 63 |

The two runs of this change took 21 m 40 s (1814 core-seconds) and 17 m 43 s (1507 core-seconds) under the same
load; the landed check took 0.83 times the core-seconds of the proof with the wide search after it. A proven entry
takes 3 to 10 decks (two trials a history at the written point, one to six a step below, and the references); an
entry between grid points whose written value is an interpolation is proven only where the search would end on
the lattice point just above it, and the other 27 took 8 to 27 decks.

Each planted fault's build now remakes only what its catch reads: the leakage and its six state decks for the
dropped `.temp` and the swapped MOS section, the 56 GATE to Q decks for the delay threshold.

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of 46ce6be (this change), the cache empty, started
18:00:52 on 2026-12-21 with the other six cores idle (the two release builds of sg13g2_sdfbbp_1 stopped for the run;
load average 1.6 to 2.0 from the run itself). It passed (SIGNOFF PASS) in 53 m 36 s:

| stage | wall time |
|---|---|
| virtual environment and Python packages | 43 s |
| pending list and unit tests (531 passed, 6 listed misses; 718 s as pytest reports it) | 12 m 01 s |
| sample: sg13g2_dlhq_1 afresh at slow_1p08V_150C (1293 decks, 1539 core-seconds, 825 s), three files copied | 13 m 51 s |
| own checks: capacitance 1 m 40 s, constraints 9 m 40 s (689 decks for 90 entries), check-lattice 7 m 39 s (394 decks for 20 entries) | 18 m 59 s |
| Yosys mapping | 5 s |
| signoff, of which the three planted faults take 411 s | 7 m 57 s |
| whole `.ci/run` | 53 m 36 s |

The same sg13g2_dlhq_1 build took 1297 core-seconds in the run on c4bbc34 and 1539 here, with the same 1293 decks,
so the machine ran slower in this run than in that one although its other cores were idle; the stage times of the
two runs are not a measured ratio. The own constraint check took 689 decks where the run on c4bbc34 took 1553, and
the planted faults 411 s against 714 s. CI is inside the specification's 60 minutes with 6 minutes to spare, and
the own check-lattice, which searches one table of each sample cell from the ordinary start (design review R38),
is now the largest part of `make check` after the constraint check.

The same command on a clean clone of 908d20f (which changes no deck), started 18:56:45 while the two release builds
of sg13g2_sdfbbp_1 ran on the other six cores (three workers each, load average 8 to 9), passed (SIGNOFF PASS) in
65 m 20 s: unit tests 14 m 00 s, sample 19 m 04 s (the same 1293 decks in 2050 core-seconds), own checks 22 m 33 s
(capacitance 1 m 58 s, constraints 11 m 48 s, check-lattice 8 m 47 s), signoff 8 m 48 s (faults 447 s). So on
this machine CI keeps within 60 minutes on two cores only while the other cores are idle; under the load of two
release builds beside it, it does not.

## The adopted time steps and per-entry references

The four cells of the library were rebuilt at both sample corners at the adopted time steps (delay and state decks
at a 1.9 ps cap, constraint trials at 0.95 ps, both under `reltol=1e-6 trtol=1`; `doc/method.rst`, "Time step"),
each switching trial against its own reference and the flop's holds in every history at each step. Each ran as
`python -m emberlib characterise --cell CELL --corner CORNER --index liberty --out liberty --workers 4`, on the
refined indices in `liberty/` as they stand, with the deck cache outside the work tree, on 2026-12-22 from 13:11 to
16:18. Two builds ran at a time on the eight cores, with `make bench-step` (two workers, from 13:31) and from
15:06 to 16:03 the CI run below beside them, held to cores 2 to 7 while it ran; the load average was 8 to 12
throughout. The indices are those of the rebuild at the 10 ps cap on 877c2da, which checked each interval of every
table once more under the per-entry references (`--refine production --from-index`) and added eleven points in
nine constraint groups; that rebuild's values were not committed, and this one simulated exactly those points without checking
the intervals again. The own check's points between grid points (`make release-check`, below) passed on every
group, so no group was refined again.

The old figures are those of the release build on both histories (section "Two histories"), which checked every
interval as well, so its decks include its check points and are not a like-for-like ratio; the decks an entry of
the constraint tables are. The delay and state decks of sg13g2_dfrbp_2 came from the cache of a refinement run at
the same settings that was stopped when this plan was chosen, so its core-seconds are those of the constraint,
capacitance and leakage decks alone. The build of sg13g2_dfrbp_2 at slow_1p08V_125C was stopped at 13:51, after 1767 of its
first 2208 constraint decks, to give its cores to the latches, and started again at 15:04; its row is the second
run, which took 3438 decks from the cache. The builds of sg13g2_dllrq_1 ran at nice 10 from 15:07. No deck of any
build was retried with a halved step.

| cell | corner | decks | simulated | core-seconds | wall | old: decks, core-seconds of the run that wrote it |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | 1686 | 1660 | 2002 | 679 s | 4462, 5342 |
| sg13g2_dlhq_1 | slow_1p08V_150C | 1893 | 1862 | 2263 | 775 s | 4762, 5863 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | 11346 | 7908 | 15642 | 4444 s | 30729, 23858 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | 10649 | 9466 | 20273 | 6479 s | 29354, 21479 |
| sg13g2_dllrq_1 | slow_1p08V_125C | 2601 | 2580 | 3679 | 2500 s | 6617, 9849 |
| sg13g2_dllrq_1 | slow_1p08V_150C | 2883 | 2847 | 3713 | 1871 s | 6981, 10282 |
| sg13g2_lgcp_1 | slow_1p08V_125C | 2638 | 2574 | 3364 | 1121 s | 6581, 9065 |
| sg13g2_lgcp_1 | slow_1p08V_150C | 2416 | 2352 | 3039 | 1042 s | 6276, 8825 |

Decks an entry of each constraint table kind, the least and the largest over the rise and fall tables of the kind,
as each build's summary prints them (references included):

| cell | corner | setup | hold | recovery | removal | pulse width |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | 5.3 to 6.0 | 3.1 to 3.5 | | | 6.4 |
| sg13g2_dlhq_1 | slow_1p08V_150C | 5.6 to 5.8 | 3.2 to 3.8 | | | 5.4 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | 5.3 to 5.8 | 15.0 to 20.0 | 5.5 | 3.9 | 5.3 to 5.7 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | 5.4 to 5.5 | 14.4 to 19.3 | 5.8 | 3.5 | 5.6 to 5.8 |
| sg13g2_dllrq_1 | slow_1p08V_125C | 5.3 | 3.1 to 3.4 | 5.3 | 3.4 | 5.0 to 5.9 |
| sg13g2_dllrq_1 | slow_1p08V_150C | 5.3 to 5.4 | 3.5 to 3.6 | 5.4 | 3.6 | 5.5 to 6.6 |
| sg13g2_lgcp_1 | slow_1p08V_125C | 4.5 to 6.7 | 4.1 to 5.7 | | | 5.0 |
| sg13g2_lgcp_1 | slow_1p08V_150C | 5.0 to 6.7 | 3.8 to 5.6 | | | 5.0 |

A setup or pulse-width entry proven at its start takes two trials a history and its own reference; the holds of
sg13g2_dfrbp_2 run three histories at each step, and no entry was escalated. The builds started from the values
of the 10 ps rebuild. At slow_1p08V_150C the first round of sg13g2_dfrbp_2, which tries every entry's start, took
2088 decks for its 901 entries, and the build 9904 constraint decks in all, so most of its decks went to entries
whose start no longer held.

The largest change of any entry against the files replaced (those of e2be75b), from `python -m emberlib
report-changes --cell CELL --corner slow_1p08V_125C --corner slow_1p08V_150C --old e2be75b`, compared at the index
points both files hold:

| cell | corner | table kind | entries compared | largest change | entry |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | delay | 224 | +0.006% | Q from GATE cell_rise at index_1 0.0186, index_2 0.001: 226.573 to 226.587 ps |
| sg13g2_dlhq_1 | slow_1p08V_125C | slew | 224 | -0.104% | Q from D rise_transition at index_1 0.0186, index_2 0.001: 25.354 to 25.328 ps |
| sg13g2_dlhq_1 | slow_1p08V_125C | setup_falling | 160 | -0.500 ps | D from GATE rise_constraint at index_1 0.0186, index_2 2.5074: 332.500 to 332.000 ps |
| sg13g2_dlhq_1 | slow_1p08V_125C | hold_falling | 160 | +0.500 ps | D from GATE rise_constraint at index_1 0.0186, index_2 0.84862: -77.000 to -76.500 ps |
| sg13g2_dlhq_1 | slow_1p08V_125C | min_pulse_width | 16 | 0.000 ps | no entry changed |
| sg13g2_dlhq_1 | slow_1p08V_150C | delay | 224 | +0.005% | Q from GATE cell_rise at index_1 0.0186, index_2 0.001: 224.671 to 224.683 ps |
| sg13g2_dlhq_1 | slow_1p08V_150C | slew | 224 | -0.106% | Q from D fall_transition at index_1 0.0186, index_2 0.001: 23.723 to 23.698 ps |
| sg13g2_dlhq_1 | slow_1p08V_150C | setup_falling | 180 | -0.500 ps | D from GATE rise_constraint at index_1 0.0186, index_2 0.0186: 151.500 to 151.000 ps |
| sg13g2_dlhq_1 | slow_1p08V_150C | hold_falling | 162 | +0.500 ps | D from GATE rise_constraint at index_1 0.0186, index_2 1.263: -70.500 to -70.000 ps |
| sg13g2_dlhq_1 | slow_1p08V_150C | min_pulse_width | 16 | 0.000 ps | no entry changed |
| sg13g2_dfrbp_2 | slow_1p08V_125C | delay | 833 | +0.006% | Q_N from CLK cell_rise at index_1 0.0186, index_2 0.001: 195.732 to 195.743 ps |
| sg13g2_dfrbp_2 | slow_1p08V_125C | slew | 833 | -0.054% | Q from CLK fall_transition at index_1 0.6408, index_2 0.001: 26.731 to 26.716 ps |
| sg13g2_dfrbp_2 | slow_1p08V_125C | setup_rising | 264 | -4.000 ps | D from CLK rise_constraint at index_1 2.5074, index_2 0.0186: 848.000 to 844.000 ps |
| sg13g2_dfrbp_2 | slow_1p08V_125C | hold_rising | 448 | +0.500 ps | D from CLK rise_constraint at index_1 0.079485, index_2 0.12582: -36.500 to -36.000 ps |
| sg13g2_dfrbp_2 | slow_1p08V_125C | recovery_rising | 100 | -3.500 ps | RESET_B from CLK rise_constraint at index_1 2.5074, index_2 0.0186: 881.000 to 877.500 ps |
| sg13g2_dfrbp_2 | slow_1p08V_125C | removal_rising | 90 | +0.500 ps | RESET_B from CLK rise_constraint at index_1 0.18274, index_2 0.51636: -153.000 to -152.500 ps |
| sg13g2_dfrbp_2 | slow_1p08V_125C | min_pulse_width | 44 | -2.000 ps | CLK fall_constraint at index_1 0.0186: 232.000 to 230.000 ps |
| sg13g2_dfrbp_2 | slow_1p08V_150C | delay | 833 | +0.005% | Q_N from CLK cell_rise at index_1 0.0186, index_2 0.001: 194.601 to 194.611 ps |
| sg13g2_dfrbp_2 | slow_1p08V_150C | slew | 833 | -0.076% | Q from RESET_B fall_transition when CLK&D at index_1 0.174, index_2 0.001: 26.708 to 26.688 ps |
| sg13g2_dfrbp_2 | slow_1p08V_150C | setup_rising | 240 | -3.500 ps | D from CLK rise_constraint at index_1 2.5074, index_2 0.0186: 817.500 to 814.000 ps |
| sg13g2_dfrbp_2 | slow_1p08V_150C | hold_rising | 420 | +0.500 ps | D from CLK rise_constraint at index_1 0.0186, index_2 0.0186: -34.000 to -33.500 ps |
| sg13g2_dfrbp_2 | slow_1p08V_150C | recovery_rising | 80 | -3.000 ps | RESET_B from CLK rise_constraint at index_1 2.5074, index_2 0.0186: 855.000 to 852.000 ps |
| sg13g2_dfrbp_2 | slow_1p08V_150C | removal_rising | 81 | +0.500 ps | RESET_B from CLK rise_constraint at index_1 0.32837, index_2 2.5074: -110.500 to -110.000 ps |
| sg13g2_dfrbp_2 | slow_1p08V_150C | min_pulse_width | 42 | -1.500 ps | CLK fall_constraint at index_1 0.0186: 231.500 to 230.000 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | delay | 511 | +0.008% | Q from RESET_B cell_rise at index_1 0.0186, index_2 0.001: 124.276 to 124.286 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | slew | 511 | -0.073% | Q from GATE_N fall_transition at index_1 0.0186, index_2 0.001: 26.302 to 26.282 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | setup_rising | 160 | -0.500 ps | D from GATE_N rise_constraint at index_1 0.51636, index_2 1.263: 38.000 to 37.500 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | hold_rising | 160 | +0.500 ps | D from GATE_N rise_constraint at index_1 0.18274, index_2 0.0186: -173.000 to -172.500 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | recovery_rising | 64 | +0.500 ps | RESET_B from GATE_N rise_constraint at index_1 1.263, index_2 0.51636: -20.000 to -19.500 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | removal_rising | 72 | +0.500 ps | RESET_B from GATE_N rise_constraint at index_1 0.51636, index_2 0.0186: -33.000 to -32.500 ps |
| sg13g2_dllrq_1 | slow_1p08V_125C | min_pulse_width | 27 | 0.000 ps | no entry changed |
| sg13g2_dllrq_1 | slow_1p08V_150C | delay | 511 | +0.007% | Q from RESET_B cell_rise at index_1 0.0186, index_2 0.001: 124.134 to 124.143 ps |
| sg13g2_dllrq_1 | slow_1p08V_150C | slew | 511 | +0.083% | Q from RESET_B rise_transition at index_1 0.0186, index_2 0.001: 31.995 to 32.022 ps |
| sg13g2_dllrq_1 | slow_1p08V_150C | setup_rising | 198 | -0.500 ps | D from GATE_N rise_constraint at index_1 1.8324, index_2 0.0186: 432.500 to 432.000 ps |
| sg13g2_dllrq_1 | slow_1p08V_150C | hold_rising | 162 | +0.500 ps | D from GATE_N rise_constraint at index_1 0.32837, index_2 0.84862: -28.500 to -28.000 ps |
| sg13g2_dllrq_1 | slow_1p08V_150C | recovery_rising | 64 | +0.500 ps | RESET_B from GATE_N rise_constraint at index_1 2.5074, index_2 0.51636: 44.500 to 45.000 ps |
| sg13g2_dllrq_1 | slow_1p08V_150C | removal_rising | 72 | -0.500 ps | RESET_B from GATE_N rise_constraint at index_1 0.0186, index_2 0.0186: 67.000 to 66.500 ps |
| sg13g2_dllrq_1 | slow_1p08V_150C | min_pulse_width | 24 | 0.000 ps | no entry changed |
| sg13g2_lgcp_1 | slow_1p08V_125C | delay | 350 | +0.013% | GCLK from CLK cell_fall at index_1 0.0186, index_2 0.001: 90.458 to 90.470 ps |
| sg13g2_lgcp_1 | slow_1p08V_125C | slew | 350 | -0.092% | GCLK from CLK fall_transition at index_1 0.0186, index_2 0.001: 24.231 to 24.209 ps |
| sg13g2_lgcp_1 | slow_1p08V_125C | setup_rising | 200 | +7.000 ps | GATE from CLK rise_constraint at index_1 1.263, index_2 1.263: 360.500 to 367.500 ps |
| sg13g2_lgcp_1 | slow_1p08V_125C | hold_rising | 220 | +0.500 ps | GATE from CLK rise_constraint at index_1 0.0186, index_2 0.51636: -46.000 to -45.500 ps |
| sg13g2_lgcp_1 | slow_1p08V_125C | min_pulse_width | 28 | -0.500 ps | CLK fall_constraint at index_1 0.0186: 184.000 to 183.500 ps |
| sg13g2_lgcp_1 | slow_1p08V_150C | delay | 350 | +0.013% | GCLK from CLK cell_fall at index_1 0.0186, index_2 0.001: 89.641 to 89.652 ps |
| sg13g2_lgcp_1 | slow_1p08V_150C | slew | 350 | -0.089% | GCLK from CLK fall_transition when GATE at index_1 0.0966, index_2 0.001: 24.727 to 24.705 ps |
| sg13g2_lgcp_1 | slow_1p08V_150C | setup_rising | 200 | +5.000 ps | GATE from CLK rise_constraint at index_1 0.51636, index_2 0.84862: 227.500 to 232.500 ps |
| sg13g2_lgcp_1 | slow_1p08V_150C | hold_rising | 198 | +0.500 ps | GATE from CLK rise_constraint at index_1 0.079485, index_2 1.263: -70.000 to -69.500 ps |
| sg13g2_lgcp_1 | slow_1p08V_150C | min_pulse_width | 28 | -0.500 ps | CLK fall_constraint at index_1 0.0186: 182.000 to 181.500 ps |

Delay and slew moved by at most 0.106% and constraints by at most 0.5 ps, except where the reference and the step
changed together at the largest data slew of the flop (setup -4.0 ps, recovery -3.5 ps, the CLK low pulse -2.0
ps), which these runs do not separate, and the clock gate's enable setup (+7.0 ps at slow_1p08V_125C), the fix of
design review R59.

### The bench

`python -m emberlib bench-step --decks tests/cases/timestep-study.toml --workers 2` (what `make bench-step` runs,
with two workers) ran every deck of the study at its four corners (2400 decks, the fixed step and the adopted
setting alternating, an empty cache) from 13:31 to 16:18 beside the builds above, at nice 10 from
15:07 (load average 8 to 12; 2.0 at its end):

| template | adopted | fixed core-s | adopted core-s | fixed over adopted |
|---|---|---|---|---|
| delay | capped1.9 | 1039.8 | 1176.4 | 0.88 |
| constraint | capped0.95 | 1834.6 | 3949.0 | 0.46 |
| capacitance | capped | 173.2 | 129.4 | 1.34 |
| charge | capped | 197.6 | 127.7 | 1.55 |
| state | capped1.9 | 98.5 | 111.6 | 0.88 |
| all | | 3343.7 | 5494.2 | 0.61 |

So the adopted settings cost more than the fixed step, not half of it: a trial deck at the 0.95 ps cap takes 2.2
times the core-seconds of the same deck at the fixed 1.9 ps step, and the delay and state decks at the 1.9 ps cap
1.14 times. Only the capacitance and charge decks, which keep the 10 ps cap, are cheaper. The tightened tolerances
make each step dearer, and the caps that the study showed to hold leave the simulator no long steps where edges are
fast, which is where these decks spend their time. The per-entry reference adds one deck an entry and history
besides.

### CI on two cores

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of 57d47b8 (the code of this change, with the
files of sg13g2_dlhq_1, sg13g2_lgcp_1 and sg13g2_dfrbp_2 at slow_1p08V_150C rebuilt, and those of sg13g2_dfrbp_2 at
slow_1p08V_125C still of e2be75b), the cache empty, started 15:06:09 while the builds above and the bench ran on
cores 2 to 7 (load average 10 to 12). It passed (SIGNOFF PASS) in 57 m 14 s:

| stage | wall time |
|---|---|
| virtual environment, Python packages and the pending list | 20 s |
| unit tests (846 passed, 6 listed misses; 430 s as pytest reports it) | 7 m 14 s |
| sample: sg13g2_dlhq_1 afresh at slow_1p08V_150C (1671 decks, 2163 core-seconds, 1120 s), three files copied | 18 m 42 s |
| own checks of capacitance and constraints, and check-lattice (623 decks for its 20 entries of sg13g2_dfrbp_2, 20 of 20 on the committed point) | 27 m 00 s |
| Yosys mapping | 2 s |
| signoff | 3 m 56 s |
| whole `.ci/run` | 57 m 14 s |

It stays within the specification's 60 minutes under that load with 2 m 46 s to spare. The same sg13g2_dlhq_1
build took 1293 decks and 1539 core-seconds in the run on 46ce6be (other cores idle) and 1671 decks and 2163
core-seconds here, under a heavier load, so the ratio is not a measured one. With sg13g2_dfrbp_2 also rebuilt at
slow_1p08V_150C, CI would add that build. From the starts of the 10 ps rebuild it took 9904 constraint decks and
20,273 core-seconds above; from its committed values it would take fewer, which was not measured. At the decks an
entry of a start that holds in the latch's CI build (about 4) and three times that for the flop's holds, which run
three histories, its 901 entries come to over 6000 decks, more than an hour and a half on two cores at this run's
rate. So it stays out of CI, and the row `emberlib-own:ci-rebuild` stays in `signoff/pending`.

The same command on a clean clone of 01d1f55 (all eight files rebuilt), the cache empty, started 16:27:31 with the
other six cores idle (load average 0.6 at its start, about 2 from the run itself), passed (SIGNOFF PASS) in
55 m 59 s:

| stage | wall time |
|---|---|
| virtual environment, Python packages and the pending list | 25 s |
| unit tests (846 passed, 6 listed misses; 455 s as pytest reports it) | 7 m 37 s |
| sample: sg13g2_dlhq_1 afresh at slow_1p08V_150C (1671 decks, 2194 core-seconds, 1131 s), three files copied | 18 m 54 s |
| own checks of capacitance and constraints, and check-lattice (623 decks, 20 of 20 on the committed point) | 25 m 08 s |
| Yosys mapping | 2 s |
| signoff | 3 m 53 s |
| whole `.ci/run` | 55 m 59 s |

The latch's build took the same decks and about the same core-seconds as under load (2194 against 2163), so on
this machine CI keeps within the specification's 60 minutes by 4 minutes, and any growth of the sample or of the
own checks would take it past them.
