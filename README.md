# emberlib

emberlib characterises IHP SG13G2 sequential cells with ngspice at operating points the kit's Liberty does not ship (150 °C over the shipped supplies, and the low-supply edge at -40 °C), and writes Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs of the kit's transistor netlists. The shipped Liberty is read only for its header, its index vectors and, in reports, for comparison.

The first release covers five cells. Each written file holds delay and slew tables, setup, hold, recovery, removal and pulse width found by bisection on a 0.5 ps lattice, pin capacitance and leakage per state. Every table keeps the kit's index points and gains the points between them that its own check points needed, so that OpenSTA's bilinear reading stays within the specification's bounds between grid points. The refined index of every table is committed beside its Liberty (`liberty/<corner>/<cell>.index.toml`), and every build other than the release build simulates exactly that index. Every delay, slew and constraint entry is taken over two histories, settled (the DC point at the pre-edge inputs) and recent (every node as the set-up transient left it 2 ns after its last edge), because floating nodes inside the cells keep the charge of a recent data edge; the D holds of sg13g2_dfrbp_2 are also taken in a third, a recent history read 0.2 ns after the set-up's last edge, which sets most of their entries. Delay and slew write the larger, a constraint the smallest offset at which every history passes. The design is in `doc/method.rst`, and `doc/design_review.rst` keeps the review of it.

| cell | kind | slow_1p08V_125C (shipped) | slow_1p08V_150C (extrapolated) | other eleven corners |
|---|---|---|---|---|
| sg13g2_dlhq_1 | latch, CI sample | written | written, rebuilt in CI | not built |
| sg13g2_dfrbp_2 | flip-flop with reset, CI sample | written | written | not built |
| sg13g2_dllrq_1 | latch with negative enable and reset | written | written | not built |
| sg13g2_lgcp_1 | integrated clock gate (`statetable`, `clock_gate` pin attributes) | written | written | not built |
| sg13g2_sdfbbp_1 | scan flip-flop with reset and set (`test_cell` group) | not in the library until its release build on refined indices lands | as at 125 °C | not built |

Everything not built stands in `signoff/pending`.

## Setting up and running

On a fresh machine, two commands do everything:

    make         # characterise sg13g2_dlhq_1 at slow_1p08V_150C into build/liberty/, and print a summary
    make test    # what CI runs: unit tests, the sample built afresh, own checks, the pending list, signoff

`make` creates a virtual environment under `build/venv` and installs the Python packages listed in `pyproject.toml` into it. CI calls `.ci/run`, which installs the Debian packages first and then runs `make test`. Simulated decks are cached under `build/cache`, keyed by a hash of the deck and every file it reads. Set `EMBERLIB_CACHE` to a folder outside the work tree for a long build, so that a build stopped midway resumes from another checkout.

The other targets:

| target | what it does | what it writes | in CI |
|---|---|---|---|
| `make liberty` | the release build: every cell built so far at both sample corners, each table's committed index checked once more between its points (refined from the kit's where none is committed) | `liberty/<corner>/<cell>.lib` and `.index.toml` | no |
| `make sample` | the CI sample on the committed index: sg13g2_dlhq_1 built afresh at slow_1p08V_150C, the committed files of the other three sample cells and corners copied beside it unchanged (design review R47), and merged | `build/liberty/`, `build/lib/<corner>/emberlib_<corner>.lib` | yes |
| `make check` | the own checks of pin capacitance and of constraints against a second search, on and between grid points, and one constraint table a sample cell searched from the ordinary start against its committed lattice values | `build/reports/*-check.md` | yes |
| `make map` | Yosys maps `designs/latch_stage.v` and `designs/reset_register.v` onto each merged sample library | nothing | yes |
| `make signoff` | `signoff run signoff/sample.toml`, whole, with its planted faults | `build/signoff/sample/` | yes |
| `make report` | a summary of the last sample signoff run | `reports/signoff-sample.md` | no |
| `make release-check` | both own checks on the committed files of every cell in the library | `reports/release-*-check.md` | no |
| `make release-signoff` | `signoff run signoff/emberlib.toml` on the committed files, and its summary | `reports/signoff-emberlib.md` | no |
| `make refinement-report` | the points every table's index gained and the largest miss left | `reports/index-refinement.md` | no |
| `make refinement-study` | every interval midpoint and cell centre of sg13g2_dfrbp_2 and sg13g2_dlhq_1 at slow_1p08V_125C | `tests/cases/refinement/` | no |
| `make history-study` | both histories at the grid corners and centre of every table at slow_1p08V_125C (on the kit's own index for a cell without a release build) | `reports/history-study.md` | no |
| `make held-out` | delay and slew at the review's points between grid points | `reports/held-out.md` | no |
| `make verdict` | the worst temperature of every table at each supply, compared at the kit's index points over the temperatures built there | `reports/verdict.md`, a picture a supply under `build/reports/` | no |
| `make kit-comparison` | after `make release-signoff`, our tables against the kit's shipped Liberty per arc class, from signoff's reference table | `reports/kit-comparison.md`, a picture a corner under `build/reports/` | no |
| `make step-study` | the time-step study: every deck of `tests/cases/timestep-study.toml` at the four extreme corners, at the 0.1 ps reference, the fixed 1.9 ps step and the tightened tolerances at each studied cap | `reports/timestep-study.md` | no |
| `make bench-step` | the study's decks at the fixed step and at each template's adopted setting, alternating in one run with an empty cache, and the ratio of their core-seconds per template | `build/reports/bench-step.txt` | no |
| `python -m emberlib report-search` | decks a constraint entry at the kit's grid points, per table, from a build's stored tables under `build/tables/` | standard output | no |

Long runs print how many decks, constraint entries or refinement points are done of the total as they go.

## What the project needs

| need | where it comes from |
|---|---|
| ngspice 45, OpenSTA (`sta`), Yosys | the machine's EDA tools on PATH |
| `signoff` | the machine's sign-off command, which judges what we build |
| the ihp-sg13g2 kit | `$PDK_ROOT/ihp-sg13g2`; `PDK_ROOT` must be set |
| make, patch, python3-venv | Debian packages, installed by `.ci/run` |
| numpy, joblib, Jinja2, liberty-parser, matplotlib, pytest | PyPI, installed into `build/venv` |

Every package the specification names is served by PyPI, so no substitute is used.

## Sign-off

`signoff run signoff/sample.toml` is the project's sign-off on the CI sample, and `make test` runs it whole, with the three planted faults, after building sg13g2_dlhq_1 afresh at slow_1p08V_150C; the other sample files it judges as committed. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and anything else is a failure.

`signoff/pending` is the one list of what is not built or not met yet, and `make test` prints it. The release configuration, `signoff/emberlib.toml`, covers all five cells at all thirteen corners and is not run in CI; its last run is summarised in `reports/signoff-emberlib.md`, where `SIGNOFF OPEN` is the expected verdict while cells and corners stand in `signoff/pending`.

## Layout

| path | contents |
|---|---|
| `emberlib/` | the package, one module a stage (`python -m emberlib --help`) |
| `decks/` | SPICE deck templates (Jinja2) |
| `designs/` | small designs that Yosys maps onto the written libraries |
| `corners.toml`, `cells.toml` | operating points and cell descriptions |
| `liberty/<corner>/<cell>.lib` | written Liberty, generated by `make liberty` and committed |
| `signoff/` | signoff configurations, the locked limits copies and `pending` |
| `tests/` | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/`, `reports/` | method, design review, and short reports that name the run that made them |
