# Index refinement

Made by `python -m emberlib report-refinement --cell sg13g2_dlhq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllrq_1 --cell sg13g2_lgcp_1 --corner slow_1p08V_125C --corner slow_1p08V_150C --liberty liberty` from the refined index files under `liberty/` at commit d8767bd (the working tree of the change that commits them). Each file names the `python -m emberlib characterise --refine` run that wrote it. A run with `--from-index` started from the index committed before it and checked each of its intervals once more, so its rounds, check points and decks are those of that run, while the points added are counted from the kit's index. A check point misses when it lies further from the table's bilinear interpolation than half the specification's bound (2.5% or 1 ps for delay and slew, 2.5 ps for constraints); the largest miss left is taken over every check point simulated off the final grid, as a share of that half bound. Decks count the simulations of check points and added entries, off the kit's grid.

| cell | corner | timing groups | groups gaining points | points added | check points | decks | largest miss left | left out |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | 5 | 5 | 34 | 351 | 4542 | 0.78 (-0.82 ps, GATE-Q 1/rise_transition) | none |
| sg13g2_dfrbp_2 | slow_1p08V_125C | 10 | 10 | 88 | 1051 | 33103 | 0.78 (+2.57 ps, CLK-Q_N 1/fall_transition) | none |
| sg13g2_dllrq_1 | slow_1p08V_125C | 10 | 8 | 60 | 652 | 6508 | 0.91 (-1.70 ps, D-Q 1/rise_transition) | none |
| sg13g2_lgcp_1 | slow_1p08V_125C | 4 | 4 | 38 | 422 | 6822 | 0.66 (+7.30 ps, CLK-GCLK 2/cell_fall) | none |
| sg13g2_dlhq_1 | slow_1p08V_150C | 5 | 5 | 35 | 363 | 4953 | 0.78 (-0.80 ps, D-Q 1/rise_transition) | none |
| sg13g2_dfrbp_2 | slow_1p08V_150C | 10 | 10 | 81 | 982 | 31297 | 0.76 (+2.53 ps, CLK-Q_N 1/fall_transition) | none |
| sg13g2_dllrq_1 | slow_1p08V_150C | 10 | 8 | 59 | 680 | 7057 | 0.91 (-1.41 ps, GATE_N-Q 1/fall_transition) | none |
| sg13g2_lgcp_1 | slow_1p08V_150C | 4 | 4 | 37 | 393 | 6423 | 0.65 (+6.66 ps, CLK-GCLK 2/cell_fall) | none |

## Points added

| cell | corner | group | index_1 adds | index_2 adds | rounds |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | arc D-Q | none | 0.0085187 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc GATE-Q | none | 0.0085187 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint D-hold_falling | 0.18274, 0.32837, 0.84862, 1.8324 | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint D-setup_falling | 0.18274, 0.32837, 0.84862, 1.8324 | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint GATE-min_pulse_width | 0.043746, 0.079485, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | none | 1 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | none | 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q_N | none | 0.006053, 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | none | 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | none | 0.006053, 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint CLK-min_pulse_width | 0.079485, 0.12582, 0.18274, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | none | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-hold_rising | 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.8324 | 2 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-setup_rising | 0.18274, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | 0.079485, 0.12582, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 1 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint RESET_B-min_pulse_width | 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | none | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint RESET_B-recovery_rising | 0.18274, 0.32837, 0.67223, 0.84862, 1.5345, 1.8324 | 0.079485, 0.12582, 0.18274, 0.32837, 0.84862, 1.8324 | 1 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint RESET_B-removal_rising | 0.18274, 0.32837, 0.67223, 0.84862, 1.5345, 1.8324 | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 1 |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q | none | 0.003839, 0.0085187 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q-release | none | 0.003839, 0.0085187 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint D-hold_rising | 0.18274, 0.32837, 0.84862, 1.8324 | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint D-setup_rising | 0.18274, 0.32837, 0.84862, 1.8324 | 0.043746, 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint GATE_N-min_pulse_width | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | none | 0 |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint RESET_B-min_pulse_width | 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | none | 0 |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint RESET_B-recovery_rising | 0.079485, 0.18274, 0.32837, 0.84862 | 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint RESET_B-removal_rising | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_lgcp_1 | slow_1p08V_125C | arc CLK-GCLK | none | 0.003839, 0.0085187, 0.015039 | 0 |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint CLK-min_pulse_width | 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.8324 | none | 0 |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint GATE-hold_rising | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.5345, 1.8324 | 0.043746, 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint GATE-setup_rising | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 0.079485, 0.12582, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_150C | arc D-Q | none | 0.0085187 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_150C | arc GATE-Q | none | 0.0085187 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_150C | constraint D-hold_falling | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dlhq_1 | slow_1p08V_150C | constraint D-setup_falling | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 1 |
| sg13g2_dlhq_1 | slow_1p08V_150C | constraint GATE-min_pulse_width | 0.043746, 0.079485, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | none | 1 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | arc CLK-Q | none | 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | arc CLK-Q_N | none | 0.006053, 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | arc RESET_B-Q | none | 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | arc RESET_B-Q_N | none | 0.006053, 0.015371 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | constraint CLK-min_pulse_width | 0.079485, 0.12582, 0.18274, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | none | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | constraint D-hold_rising | 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324 | 0.043746, 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.8324 | 2 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | constraint D-setup_rising | 0.18274, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | 0.079485, 0.12582, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | constraint RESET_B-min_pulse_width | 0.079485, 0.12582, 0.18274, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567 | none | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | constraint RESET_B-recovery_rising | 0.18274, 0.32837, 0.84862, 1.8324 | 0.079485, 0.12582, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dfrbp_2 | slow_1p08V_150C | constraint RESET_B-removal_rising | 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | arc RESET_B-Q | none | 0.003839, 0.0085187 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | arc RESET_B-Q-release | none | 0.003839, 0.0085187 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | constraint D-hold_rising | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | constraint D-setup_rising | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0.043746, 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | constraint GATE_N-min_pulse_width | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | none | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | constraint RESET_B-min_pulse_width | 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.5345, 1.8324 | none | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | constraint RESET_B-recovery_rising | 0.079485, 0.18274, 0.32837, 0.84862 | 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
| sg13g2_dllrq_1 | slow_1p08V_150C | constraint RESET_B-removal_rising | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 0.18274, 0.32837, 0.84862, 1.8324 | 1 |
| sg13g2_lgcp_1 | slow_1p08V_150C | arc CLK-GCLK | none | 0.003839, 0.0085187, 0.015039 | 0 |
| sg13g2_lgcp_1 | slow_1p08V_150C | constraint CLK-min_pulse_width | 0.079485, 0.12582, 0.18274, 0.25026, 0.32837, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324 | none | 1 |
| sg13g2_lgcp_1 | slow_1p08V_150C | constraint GATE-hold_rising | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.5345, 1.8324 | 0.079485, 0.18274, 0.32837, 0.84862, 1.8324 | 1 |
| sg13g2_lgcp_1 | slow_1p08V_150C | constraint GATE-setup_rising | 0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324 | 0.079485, 0.12582, 0.18274, 0.32837, 0.84862, 1.8324 | 0 |
