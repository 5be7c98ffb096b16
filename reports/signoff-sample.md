# Signoff of the CI sample

Made by `python -m emberlib report-signoff --report build/signoff/sample/report.json` after `taskset -c 0,1 bash .ci/run` on a clean clone on commit 2cb6b88, from signoff's report.json.

Verdict: SIGNOFF PASS.

| check | status | items |
|---|---|---|
| lock | n/a | 0 of 0 passed |
| logic | pass | 6 of 6 passed |
| liberty | pass | 20 of 20 passed |
| arcs | pass | 196 of 196 passed |
| reference | pass | 1 of 1 passed |
| spec | n/a | 0 of 0 passed |
| rebuilt | pass | 4 of 4 passed |
| goals | n/a | 0 of 0 passed |
| faults | pass | 3 of 3 passed |

## Figures

- `kit_median_error_slow_1p08V_125C_constraints_pct` = 3.83
- `kit_median_error_slow_1p08V_125C_plain_pct` = 2.11

## Delay and slew against signoff's ngspice runs

| items | count | worst error | worst item |
|---|---|---|---|
| delay between points | 36 | +3.85% | `sg13g2_dfrbp_2/slow_1p08V_150C/delay/RESET_B-Q/fall/between` |
| delay on the grid | 36 | +4.35% | `sg13g2_dfrbp_2/slow_1p08V_125C/delay/RESET_B-Q@!CLK&D/fall` |
| slew between points | 36 | -6.06% | `sg13g2_dfrbp_2/slow_1p08V_125C/slew/RESET_B-Q_N/rise/between` |
| slew on the grid | 36 | -0.55% | `sg13g2_dlhq_1/slow_1p08V_150C/slew/GATE-Q/rise` |

## Planted faults

| fault | status | catch |
|---|---|---|
| swap_mos_section | pass | caught by arcs:sg13g2_dlhq_1/slow_1p08V_150C/leakage/!D&!GATE&!Q: Liberty gives 9.992e+04 pW; all sources in ngspice give 5256 pW at the configured gmin and 5256 pW at 1e-15 |
| drop_temp | pass | caught by arcs:sg13g2_dlhq_1/slow_1p08V_150C/leakage/D&GATE&Q: Liberty gives 28.52 pW; all sources in ngspice give 4859 pW at the configured gmin and 4859 pW at 1e-15 |
| delay_threshold_from_slew | pass | caught by arcs:sg13g2_dlhq_1/slow_1p08V_150C/delay/GATE-Q/fall: the table gives 396.1 ps at slew 174 ps (a straight ramp), load 1 fF; ngspice 299.8 ps (+32.1%, allowed 15 ps) from D=0 GATE=0 |
