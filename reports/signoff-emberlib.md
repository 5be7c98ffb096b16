# Signoff of the release configuration

Made by `python -m emberlib report-signoff --report build/signoff/emberlib/report.json` on commit 57d47b8 (the working tree of the change that commits the rebuilt files), from signoff's report.json of `signoff run signoff/emberlib.toml`.

Verdict: SIGNOFF OPEN.

| check | status | items |
|---|---|---|
| lock | pass | 2 of 2 passed |
| logic | pass | 10 of 10 passed |
| liberty | open | 32 of 45 passed |
| arcs | pass | 358 of 358 passed |
| reference | pass | 1 of 1 passed |
| spec | n/a | 0 of 0 passed |
| rebuilt | n/a | 0 of 0 passed |
| goals | n/a | 0 of 0 passed |
| faults | n/a | 0 of 0 passed |

## Figures

- `kit_median_error_slow_1p08V_125C_constraints_pct` = 9.08
- `kit_median_error_slow_1p08V_125C_plain_pct` = 1.79

## Delay and slew against signoff's ngspice runs

| items | count | worst error | worst item |
|---|---|---|---|
| delay between points | 64 | +3.27% | `sg13g2_dfrbp_2/slow_1p08V_125C/delay/CLK-Q/fall/between` |
| delay on the grid | 64 | +4.73% | `sg13g2_dfrbp_2/slow_1p08V_125C/delay/RESET_B-Q@!CLK&D/fall` |
| slew between points | 64 | -6.03% | `sg13g2_dfrbp_2/slow_1p08V_125C/slew/RESET_B-Q/fall/between` |
| slew on the grid | 64 | -3.02% | `sg13g2_dfrbp_2/slow_1p08V_150C/slew/CLK-Q/rise` |

## Items not passed

| check | item | status | signoff's text | pending reason |
|---|---|---|---|---|
| liberty | `sg13g2_sdfbbp_1/slow_1p08V_150C/present` | fail | sg13g2_sdfbbp_1 is not in the lib of corner slow_1p08V_150C | sg13g2_sdfbbp_1 is out of the written library until its release build on refined indices and on both histories lands (design review R46 and R48): its files on the kit's index took each plain transition from the state of the slowest delay, judged its constraints on Q alone and started every edge from the DC point; its history study at slow_1p08V_125C ran on the kit's index, and its holds run the settled and the 2 ns recent history alone, because the 0.2 ns read of R55 puts the old data within its own setup at the smallest slews (SCD hold rise +13.5 ps against -189.0 ps) and the rule that bounds that read by the old edge's setup is not built |
| liberty | `sg13g2_sdfbbp_1/slow_1p08V_125C/present` | fail | sg13g2_sdfbbp_1 is not in the lib of corner slow_1p08V_125C | sg13g2_sdfbbp_1 is out of the written library until its release build on refined indices and on both histories lands (design review R46 and R48): its files on the kit's index took each plain transition from the state of the slowest delay, judged its constraints on Q alone and started every edge from the DC point; its history study at slow_1p08V_125C ran on the kit's index, and its holds run the settled and the 2 ns recent history alone, because the 0.2 ns read of R55 puts the old data within its own setup at the smallest slews (SCD hold rise +13.5 ps against -189.0 ps) and the rule that bounds that read by the old edge's setup is not built |
| liberty | `typ_1p20V_150C/present` | fail | corner typ_1p20V_150C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `fast_1p32V_150C/present` | fail | corner fast_1p32V_150C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `slow_1p35V_150C/present` | fail | corner slow_1p35V_150C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `typ_1p50V_150C/present` | fail | corner typ_1p50V_150C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `fast_1p65V_150C/present` | fail | corner fast_1p65V_150C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `slow_1p08V_m40C/present` | fail | corner slow_1p08V_m40C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `typ_1p20V_25C/present` | fail | corner typ_1p20V_25C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `fast_1p32V_m40C/present` | fail | corner fast_1p32V_m40C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `slow_1p35V_125C/present` | fail | corner slow_1p35V_125C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `typ_1p50V_25C/present` | fail | corner typ_1p50V_25C has no lib, so nothing is judged at it | corner not characterised yet |
| liberty | `fast_1p65V_m40C/present` | fail | corner fast_1p65V_m40C has no lib, so nothing is judged at it | corner not characterised yet |

## Notes of the checks

- logic: not simulated, as the lib lacks them (the check liberty fails on that): sg13g2_sdfbbp_1/slow_1p08V_150C, sg13g2_sdfbbp_1/slow_1p08V_125C
- liberty: corners with no lib: typ_1p20V_150C, fast_1p32V_150C, slow_1p35V_150C, typ_1p50V_150C, fast_1p65V_150C and 6 more
- arcs: not simulated, as the lib lacks them (the check liberty fails on that): sg13g2_sdfbbp_1/slow_1p08V_150C, sg13g2_sdfbbp_1/slow_1p08V_125C
- arcs: not simulated, since no allowed input sequence shows them: sg13g2_lgcp_1 pulse/CLK-CLK/rise
- arcs: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance, leakage
- reference: corner slow_1p08V_150C was not compared: the kit ships none of its cells at ss, 1.08 V, 150 C, res wcs, cap wcs
- reference: corner slow_1p08V_125C: constraints, whose definitions vary, are 9% from the kit's at the median and are not judged here
- spec: the configuration has no [[spec]] row or [[bench]]
- rebuilt: no [[rebuilt]] view is listed
- goals: no [[goal]] has a bound
- faults: no [[fault]] is listed for this run
