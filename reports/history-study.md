# History study

Made by `python -m emberlib report-history --study build/study/history-sg13g2_dlhq_1-slow_1p08V_125C.json --study build/study/history-sg13g2_dfrbp_2-slow_1p08V_125C.json --study build/study/history-sg13g2_dllrq_1-slow_1p08V_125C.json --study build/study/history-sg13g2_lgcp_1-slow_1p08V_125C.json --study build/study/history-sg13g2_sdfbbp_1-slow_1p08V_125C.json` from `python -m emberlib history-study` runs on commit 4799d96 for the four library cells and c4bbc34 for sg13g2_sdfbbp_1 on the kit's index (the working trees of the changes that add them). Each table is taken at its four grid corners and its centre entry (a pulse width at both ends and the centre) in the settled history (DC point at the pre-edge inputs) and the recent one (every node as the set-up transient left it 2 ns after its last edge, as .ic); a flop's hold also 0.2 ns after it. Differences are recent minus settled, the one of largest size over the studied entries, in ps and for delay and slew also in percent of the settled value.

| cell | corner | group | table | recent - settled (ps) | (%) | recent 0.2 ns - recent (ps) | worse |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | arc D-Q | cell_rise | -6.53 | -1.09 |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc D-Q | rise_transition | -0.18 | -0.71 |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc D-Q | cell_fall | -7.39 | -1.35 |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc D-Q | fall_transition | -0.24 | -1.05 |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc GATE-Q | cell_rise | +7.83 | +2.67 |  | recent |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc GATE-Q | rise_transition | -0.36 | -1.33 |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc GATE-Q | cell_fall | +3.23 | +1.39 |  | recent |
| sg13g2_dlhq_1 | slow_1p08V_125C | arc GATE-Q | fall_transition | -0.22 | -0.92 |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint D-setup_falling | rise | -14.50 |  |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint D-setup_falling | fall | -10.50 |  |  | settled |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint D-hold_falling | rise | +12.50 |  |  | recent |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint D-hold_falling | fall | +10.50 |  |  | recent |
| sg13g2_dlhq_1 | slow_1p08V_125C | constraint GATE-min_pulse_width | rise | +8.00 |  |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | cell_rise | +1.62 | +0.47 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | rise_transition | +0.02 | +0.08 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | cell_fall | +1.89 | +0.63 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | fall_transition | +0.08 | +0.30 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q_N | cell_rise | +1.87 | +0.63 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q_N | rise_transition | +0.51 | +1.39 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q_N | cell_fall | +1.64 | +0.63 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q_N | fall_transition | +0.28 | +0.57 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 1/cell_fall | -6.22 | -0.64 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 1/fall_transition | +0.02 | +0.05 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 2/cell_fall | -5.87 | -0.61 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 2/fall_transition | +0.02 | +0.05 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 3/cell_fall | -6.54 | -0.59 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 3/fall_transition | +0.01 | +0.04 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 4/cell_fall | -6.17 | -0.56 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 4/fall_transition | +0.01 | +0.05 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 1/cell_rise | -6.24 | -0.87 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 1/rise_transition | +0.03 | +0.05 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 2/cell_rise | -5.88 | -0.77 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 2/rise_transition | +0.02 | +0.03 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 3/cell_rise | -6.55 | -0.72 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 3/rise_transition | -0.02 | -0.04 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 4/cell_rise | -6.17 | -0.66 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q_N | 4/rise_transition | -0.02 | -0.05 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-setup_rising | rise | -5.00 |  |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-setup_rising | fall | -8.00 |  |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-hold_rising | rise | +24.00 |  | +19.0 | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-hold_rising | fall | +18.00 |  | -18.5 | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint RESET_B-recovery_rising | rise | -5.00 |  |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint RESET_B-removal_rising | rise | +3.00 |  |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint CLK-min_pulse_width | rise | -2.00 |  |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint CLK-min_pulse_width | fall | -2.00 |  |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint RESET_B-min_pulse_width | fall | -8.50 |  |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc D-Q | cell_rise | -6.88 | -1.03 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc D-Q | rise_transition | -0.23 | -0.71 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc D-Q | cell_fall | -6.86 | -1.24 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc D-Q | fall_transition | -0.27 | -1.07 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc GATE_N-Q | cell_rise | -3.69 | +0.82 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc GATE_N-Q | rise_transition | -0.12 | -0.37 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc GATE_N-Q | cell_fall | +6.81 | +2.09 |  | recent |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc GATE_N-Q | fall_transition | -0.42 | -1.52 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q | 1/cell_fall | -2.03 | -0.22 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q | 1/fall_transition | -0.88 | -0.96 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q | 2/cell_fall | -1.98 | -0.21 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q | 2/fall_transition | -0.86 | -0.93 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q | 3/cell_fall | -2.70 | -0.53 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q | 3/fall_transition | -0.81 | -1.01 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q-release | cell_rise | -2.79 | -1.84 |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | arc RESET_B-Q-release | rise_transition | +0.35 | +0.41 |  | recent |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint D-setup_rising | rise | -10.00 |  |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint D-setup_rising | fall | -15.50 |  |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint D-hold_rising | rise | +10.00 |  |  | recent |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint D-hold_rising | fall | +12.50 |  |  | recent |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint RESET_B-recovery_rising | rise | -4.50 |  |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint RESET_B-removal_rising | rise | +5.50 |  |  | recent |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint GATE_N-min_pulse_width | fall | -8.00 |  |  | settled |
| sg13g2_dllrq_1 | slow_1p08V_125C | constraint RESET_B-min_pulse_width | fall | -5.50 |  |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | arc CLK-GCLK | 1/cell_rise | -2.91 | -1.56 |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | arc CLK-GCLK | 1/rise_transition | +0.13 | +0.15 |  | recent |
| sg13g2_lgcp_1 | slow_1p08V_125C | arc CLK-GCLK | 1/cell_fall | -0.03 | -0.01 |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | arc CLK-GCLK | 1/fall_transition | -0.01 | -0.05 |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | arc CLK-GCLK | 2/cell_fall | -0.16 | -0.04 |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | arc CLK-GCLK | 2/fall_transition | -0.05 | -0.08 |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint GATE-setup_rising | rise | +9.50 |  |  | recent |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint GATE-setup_rising | fall | -6.50 |  |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint GATE-hold_rising | rise | +10.00 |  |  | recent |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint GATE-hold_rising | fall | +8.50 |  |  | recent |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint CLK-min_pulse_width | rise | -5.50 |  |  | settled |
| sg13g2_lgcp_1 | slow_1p08V_125C | constraint CLK-min_pulse_width | fall | +8.00 |  |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 1/cell_rise | +2.65 | +0.60 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 1/rise_transition | -0.05 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 1/cell_fall | +5.55 | +1.11 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 1/fall_transition | -0.03 | -0.11 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 2/cell_rise | +2.65 | +0.60 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 2/rise_transition | -0.05 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 2/cell_fall | +5.55 | +1.11 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 2/fall_transition | -0.03 | -0.11 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 3/cell_rise | +2.65 | +0.60 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 3/rise_transition | -0.05 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 3/cell_fall | +5.51 | +1.10 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 3/fall_transition | -0.03 | -0.11 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 4/cell_rise | +2.64 | +0.60 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 4/rise_transition | -0.05 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 4/cell_fall | +5.76 | +1.18 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q | 4/fall_transition | -0.01 | -0.03 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 1/cell_rise | +5.75 | +1.42 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 1/rise_transition | -0.19 | -0.48 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 1/cell_fall | +3.09 | +0.86 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 1/fall_transition | -0.45 | -0.93 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 2/cell_rise | +5.75 | +1.42 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 2/rise_transition | -0.19 | -0.48 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 2/cell_fall | +3.09 | +0.86 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 2/fall_transition | -0.45 | -0.93 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 3/cell_rise | +5.71 | +1.41 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 3/rise_transition | -0.20 | -0.49 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 3/cell_fall | +3.09 | +0.86 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 3/fall_transition | -0.45 | -0.93 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 4/cell_rise | +5.80 | +1.44 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 4/rise_transition | -0.08 | -0.21 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 4/cell_fall | +3.08 | +0.86 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc CLK-Q_N | 4/fall_transition | -0.44 | -0.92 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 1/cell_fall | -0.15 | -0.04 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 1/fall_transition | -0.01 | -0.05 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 2/cell_fall | -0.09 | -0.03 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 2/fall_transition | -0.01 | -0.05 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 3/cell_fall | +0.00 | +0.00 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 3/fall_transition | -0.00 | -0.00 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 4/cell_fall | +0.13 | +0.02 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 4/fall_transition | +0.01 | +0.02 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 5/cell_fall | -0.26 | -0.06 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 5/fall_transition | -0.01 | -0.01 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 6/cell_fall | -0.26 | -0.06 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 6/fall_transition | -0.01 | -0.01 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 7/cell_fall | +1.58 | +0.41 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 7/fall_transition | +0.12 | +0.44 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 8/cell_fall | +1.56 | +0.40 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q | 8/fall_transition | +0.12 | +0.44 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 1/cell_rise | -0.30 | -0.03 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 1/rise_transition | -0.13 | -0.19 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 2/cell_rise | -0.26 | -0.03 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 2/rise_transition | -0.13 | -0.09 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 3/cell_rise | -0.00 | -0.00 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 3/rise_transition | -0.00 | -0.00 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 4/cell_rise | +0.12 | +0.01 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 4/rise_transition | +0.10 | +0.21 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 5/cell_rise | -0.53 | -0.07 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 5/rise_transition | -0.24 | -0.13 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 6/cell_rise | -0.51 | -0.07 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 6/rise_transition | -0.22 | -0.16 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 7/cell_rise | +1.19 | +0.17 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 7/rise_transition | +1.15 | +2.28 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 8/cell_rise | +1.19 | +0.17 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc RESET_B-Q_N | 8/rise_transition | +1.14 | +2.26 |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 1/cell_rise | -1.29 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 1/rise_transition | -0.03 | -0.12 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 2/cell_rise | -1.34 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 2/rise_transition | -0.03 | -0.12 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 3/cell_rise | -1.29 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 3/rise_transition | -0.03 | -0.12 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 4/cell_rise | -1.35 | -0.18 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 4/rise_transition | -0.03 | -0.12 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 5/cell_rise | -3.41 | -0.45 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 5/rise_transition | -0.73 | -2.12 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 6/cell_rise | -3.52 | -0.47 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 6/rise_transition | -0.77 | -2.22 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 7/cell_rise | -3.42 | -0.45 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 7/rise_transition | -0.74 | -2.12 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 8/cell_rise | -3.53 | -0.47 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q | 8/rise_transition | -0.77 | -2.23 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 1/cell_fall | -1.91 | -0.16 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 1/fall_transition | -0.80 | -0.79 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 2/cell_fall | -1.98 | -0.17 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 2/fall_transition | -0.83 | -0.82 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 3/cell_fall | -1.91 | -0.16 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 3/fall_transition | -0.80 | -0.79 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 4/cell_fall | -1.98 | -0.17 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 4/fall_transition | -0.83 | -0.83 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 5/cell_fall | -3.65 | -0.23 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 5/fall_transition | -1.01 | -0.96 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 6/cell_fall | -3.77 | -0.23 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 6/fall_transition | -1.03 | -0.98 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 7/cell_fall | -3.65 | -0.23 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 7/fall_transition | -1.01 | -0.96 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 8/cell_fall | -3.78 | -0.23 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | arc SET_B-Q_N | 8/fall_transition | -1.03 | -0.99 |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint D-setup_rising | rise | -7.00 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint D-setup_rising | fall | -25.00 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint D-hold_rising | rise | +4.50 |  | +48.0 | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint D-hold_rising | fall | +10.00 |  | +30.5 | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCD-setup_rising | rise | -9.00 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCD-setup_rising | fall | -31.50 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCD-hold_rising | rise | +6.00 |  | +202.5 | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCD-hold_rising | fall | +20.00 |  | +64.0 | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCE-setup_rising | rise | -12.00 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCE-setup_rising | fall | -14.50 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCE-hold_rising | rise | +6.00 |  | +46.0 | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SCE-hold_rising | fall | +10.50 |  | +66.5 | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint RESET_B-recovery_rising | rise | -9.50 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint RESET_B-removal_rising | rise | +8.50 |  |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SET_B-recovery_rising | rise | -70.50 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SET_B-removal_rising | rise | +8.50 |  |  | recent |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint CLK-min_pulse_width | rise | -5.50 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint CLK-min_pulse_width | fall | -6.00 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint RESET_B-min_pulse_width | fall | -1.50 |  |  | settled |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | constraint SET_B-min_pulse_width | fall | -3.00 |  |  | settled |

## Floating nodes

Nodes whose voltage 2 ns after the set-up's last edge and at the settled DC point differ by more than 10% of the supply.

| cell | corner | set-up | node | transient (V) | DC point (V) |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=1, D=0 | net8 | 1.240 | 1.039 |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=1, D=0 | net4 | 0.363 | 0.197 |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=0, D=1 | net9 | -0.170 | 0.049 |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=0, D=1 | net7 | 0.723 | 0.914 |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=0, GATE=0, D=1 | net8 | 0.353 | 0.199 |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=0, GATE=0, D=1 | net7 | -0.191 | 0.000 |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=1, GATE=0, D=0 | net4 | 1.256 | 1.080 |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE=1 D=1, GATE=0, D=0 | net9 | 0.728 | 0.912 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=0, CLK=1, CLK=0, D=1 | net7 | 1.233 | 1.039 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, CLK=0, D=0 | net12 | 0.728 | 0.912 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, CLK=0, D=0 | net9 | -0.170 | 0.049 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, CLK=0, D=0, D=1 | net12 | 0.739 | 0.912 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, CLK=0, D=0, D=1 | net7 | 1.234 | 1.039 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, D=0 | net12 | -0.153 | 0.049 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, D=0 | net7 | 0.356 | 0.199 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, D=0, D=1 | net12 | -0.149 | 0.049 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, D=0, D=1 | net7 | 0.343 | 0.199 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=0, CLK=1, CLK=0, D=1, D=0 | net9 | -0.170 | 0.049 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=0, CLK=1, CLK=0, D=1, D=0, D=1 | net7 | 1.234 | 1.039 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, D=0 | net12 | 0.747 | 0.912 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, D=0 | net9 | -0.170 | 0.049 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=0 D=0, D=1 | net10 | 0.714 | 0.912 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=0 D=0, D=1, RESET_B=1 | net7 | 1.233 | 1.039 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=0, CLK=1, D=1 | net9 | 0.728 | 0.912 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=0, CLK=1, D=1 | net3 | 0.501 | 1.039 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B=1 D=0, CLK=1, D=1, CLK=0 | net7 | 1.234 | 1.039 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=1, D=0 | net59 | 0.363 | 0.197 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=1, D=0 | net92 | 1.236 | 1.039 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=0, D=1 | net89 | -0.160 | 0.049 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=0, D=1 | net61 | 0.720 | 0.914 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=0, GATE_N=1, D=1 | net61 | -0.193 | 0.000 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=0, GATE_N=1, D=1 | net92 | 0.353 | 0.199 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=1, GATE_N=1, D=0 | net89 | 0.728 | 0.912 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=1, GATE_N=1, D=0 | net59 | 1.257 | 1.080 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=1, GATE_N=1, D=0, D=1 | net89 | 0.739 | 0.912 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=1 GATE_N=0 D=1, GATE_N=1, D=0, D=1 | net61 | -0.181 | 0.051 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=0 GATE_N=0 D=0, D=1 | net61 | 0.720 | 0.914 |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B=0 GATE_N=0 D=0, D=1 | net116 | 0.722 | 0.914 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, GATE=1 | net4 | 0.362 | 0.197 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, GATE=1 | net6 | 1.242 | 1.039 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, GATE=1 | net5 | 0.720 | 0.914 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, CLK=1, GATE=0, GATE=1 | net4 | 1.248 | 1.039 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, CLK=1, GATE=0, GATE=1 | net6 | 0.341 | 0.199 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, CLK=1, GATE=0 | net6 | 0.353 | 0.199 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, CLK=1, GATE=0 | net2 | -0.197 | 0.000 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, GATE=0 | net5 | 0.582 | 0.051 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, GATE=0 | net7 | -0.172 | 0.049 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, GATE=0 | net2 | 0.721 | 0.914 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, GATE=0, GATE=1 | net4 | 0.362 | 0.197 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=1, GATE=0, GATE=1 | net6 | 1.243 | 1.039 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, CLK=1, GATE=1 | net4 | 1.262 | 1.080 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, CLK=1, GATE=1 | net7 | 0.728 | 0.912 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, CLK=1, GATE=1, CLK=0 | net4 | 0.362 | 0.197 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, CLK=1, GATE=1, CLK=0 | net6 | 1.243 | 1.039 |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK=0 GATE=0, CLK=1, GATE=1, CLK=0 | net5 | 0.719 | 0.914 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1 | net10 | 1.219 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0 | net6 | 0.354 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0 | net15 | -0.152 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0 | net13 | -0.155 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1 D=0, CLK=1, CLK=0, D=1 | net10 | 1.219 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1 D=0, CLK=1, CLK=0, D=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1 D=0, CLK=1, CLK=0, D=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1 D=1, CLK=1, CLK=0, D=0 | net6 | 0.354 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1 D=1, CLK=1, CLK=0, D=0 | net15 | -0.152 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1 D=1, CLK=1, CLK=0, D=0 | net13 | -0.155 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1 | net3 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1 | net10 | 1.219 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1 | net2 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 | net6 | 0.354 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 | net5 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 | net15 | -0.151 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 | net13 | -0.154 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=0, CLK=1, CLK=0, SCD=1 | net10 | 1.218 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=0, CLK=1, CLK=0, SCD=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=0, CLK=1, CLK=0, SCD=1 | net2 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=0, CLK=1, CLK=0, SCD=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=1, CLK=1, CLK=0, SCD=0 | net5 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=1, CLK=1, CLK=0, SCD=0 | net4 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=1, CLK=1, CLK=0, SCD=0 | net15 | -0.152 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1 SCD=1, CLK=1, CLK=0, SCD=0 | net13 | -0.155 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, CLK=0, D=0 SCD=0 | net6 | 0.354 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, CLK=0, D=0 SCD=0 | net5 | -0.189 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, CLK=0, D=0 SCD=0 | net15 | -0.152 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, CLK=0, D=0 SCD=0 | net13 | -0.155 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, CLK=0, D=0, D=1 | net10 | 1.221 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, CLK=0, D=0, D=1 | net1 | 1.220 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, CLK=0, D=0, D=1 | net6 | 0.342 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, CLK=0, D=0 SCD=0 | net5 | 0.709 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, CLK=0, D=0 SCD=0 | net4 | -0.199 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, CLK=0, D=0 SCD=0 | net15 | -0.152 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, CLK=0, D=0 SCD=0 | net13 | -0.154 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, CLK=0, SCD=0, SCD=1 | net10 | 1.220 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, CLK=0, SCD=0, SCD=1 | net1 | 1.220 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, CLK=0, SCD=0, SCD=1 | net2 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, D=0 SCD=0 | net10 | 0.353 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, D=0 SCD=0 | net1 | 0.347 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, D=0 SCD=0 | net6 | 1.204 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, D=0 SCD=0 | net5 | -0.188 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, D=0, D=1 | net10 | 0.341 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, D=0, D=1 | net1 | 0.335 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1, CLK=1, D=0, D=1 | net6 | 1.200 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, D=0 SCD=0 | net10 | 0.353 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, D=0 SCD=0 | net1 | 0.346 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, D=0 SCD=0 | net6 | 0.501 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, D=0 SCD=0 | net5 | 0.712 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, D=0 SCD=0 | net4 | -0.202 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, SCD=0, SCD=1 | net10 | 0.341 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, SCD=0, SCD=1 | net1 | 0.334 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, SCD=0, SCD=1 | net2 | 0.364 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1 SCD=1 SCE=1, CLK=1, SCD=0, SCD=1 | net6 | 0.501 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, CLK=0, D=1, D=0 | net14 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, CLK=0, D=1, D=0 | net15 | -0.154 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, CLK=0, D=1, D=0 | net13 | -0.153 | 0.051 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, CLK=0, D=1 SCD=1 | net10 | 1.219 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, CLK=0, D=1 SCD=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, CLK=0, D=1 SCD=1 | net2 | 1.250 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, CLK=0, D=1 SCD=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, SCD=1, SCD=0 | net5 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, SCD=1, SCD=0 | net14 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, SCD=1, SCD=0 | net15 | -0.153 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, SCD=1, SCD=0 | net13 | -0.152 | 0.051 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, D=1 SCD=1 | net3 | 1.256 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, D=1 SCD=1 | net10 | 1.218 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, D=1 SCD=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, D=1 SCD=1 | net2 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, CLK=0, D=1 SCD=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, D=1, D=0 | net14 | -0.121 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, D=1, D=0 | net15 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, D=1, D=0 | net13 | 0.744 | 0.913 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, D=1 SCD=1 | net2 | 1.250 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, D=1 SCD=1 | net14 | -0.123 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, D=1 SCD=1 | net15 | 0.728 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0, CLK=1, D=1 SCD=1 | net13 | 0.733 | 0.913 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, SCD=1, SCD=0 | net5 | 0.712 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, SCD=1, SCD=0 | net14 | -0.121 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, SCD=1, SCD=0 | net15 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, SCD=1, SCD=0 | net13 | 0.744 | 0.913 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, D=1 SCD=1 | net3 | 1.257 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, D=1 SCD=1 | net2 | 0.365 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, D=1 SCD=1 | net14 | -0.123 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, D=1 SCD=1 | net15 | 0.728 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0 SCD=0 SCE=1, CLK=1, D=1 SCD=1 | net13 | 0.733 | 0.913 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1, D=0 | net14 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1, D=0 | net15 | -0.154 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1, D=0 | net13 | -0.153 | 0.051 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1, D=0, D=1 | net10 | 1.221 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1, D=0, D=1 | net1 | 1.225 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, CLK=0, D=1, D=0, D=1 | net14 | 0.747 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1 | net10 | 1.221 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1 | net1 | 1.220 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1 | net6 | 0.342 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, D=0 | net6 | 0.333 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, D=0 | net15 | -0.154 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, D=0 | net13 | -0.157 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0 | net5 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0 | net14 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0 | net15 | -0.153 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0 | net13 | -0.152 | 0.051 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0, SCD=1 | net3 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0, SCD=1 | net10 | 1.221 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0, SCD=1 | net1 | 1.225 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0, SCD=1 | net2 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=0, CLK=1, CLK=0, SCD=1, SCD=0, SCD=1 | net14 | 0.747 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1 | net3 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1 | net10 | 1.221 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1 | net1 | 1.220 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1 | net2 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1 | net6 | 0.342 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCD=0 | net6 | 0.333 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCD=0 | net5 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCD=0 | net15 | -0.153 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCD=0 | net13 | -0.156 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0 | net14 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0 | net15 | -0.154 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0 | net13 | -0.153 | 0.051 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0, SCE=1 | net3 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0, SCE=1 | net10 | 1.220 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0, SCE=1 | net1 | 1.225 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0, SCE=1 | net2 | 0.365 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0, SCE=1 | net4 | -0.200 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCD=1, CLK=1, CLK=0, D=1, D=0, SCE=1 | net14 | 0.747 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, SCE=1 | net3 | 1.262 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, SCE=1 | net6 | 0.333 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, SCE=1 | net5 | 0.709 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, SCE=1 | net4 | 0.709 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, SCE=1 | net15 | -0.154 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0, D=1, SCE=1 | net13 | -0.157 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0 | net5 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0 | net4 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0 | net14 | 0.739 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0 | net15 | -0.154 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0 | net13 | -0.153 | 0.051 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0, SCE=0 | net10 | 1.221 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0, SCE=0 | net1 | 1.226 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0, SCE=0 | net5 | 0.356 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 D=1, CLK=1, CLK=0, SCD=1, SCD=0, SCE=0 | net14 | 0.747 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCE=0 | net2 | 0.700 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCE=0 | net6 | 0.333 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCE=0 | net15 | -0.154 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0, SCD=1, SCE=0 | net13 | -0.157 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0 SCD=1 | net2 | 1.263 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0 SCD=1 | net6 | 0.354 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0 SCD=1 | net15 | -0.152 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=1, CLK=1, CLK=0, D=0 SCD=1 | net13 | -0.155 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1, CLK=1, CLK=0, D=1 | net10 | 1.219 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1, CLK=1, CLK=0, D=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1, CLK=1, CLK=0, D=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 D=1 | net3 | 0.507 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 D=1 | net6 | 0.354 | 0.199 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 D=1 | net5 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 D=1 | net4 | 0.710 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 D=1 | net15 | -0.152 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1 SCD=1, CLK=1, CLK=0, SCD=0 D=1 | net13 | -0.155 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1, CLK=1, CLK=0, SCD=1 | net3 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1, CLK=1, CLK=0, SCD=1 | net10 | 1.219 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1, CLK=1, CLK=0, SCD=1 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1, CLK=1, CLK=0, SCD=1 | net2 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 SCE=1, CLK=1, CLK=0, SCD=1 | net14 | 0.727 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=0 SET_B=1 D=0, D=1 | net7 | 0.366 | 0.197 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=0 SET_B=1 D=0, D=1, RESET_B=1 | net10 | 1.220 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=0 SET_B=1 D=0, D=1, RESET_B=1 | net1 | 1.225 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=0 D=1, D=0 | net12 | 0.698 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=0 D=1, D=0, SET_B=1 | net15 | -0.157 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=0 D=1, D=0, SET_B=1 | net13 | -0.161 | 0.000 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, D=1 | net14 | -0.123 | 0.049 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, D=1 | net15 | 0.728 | 0.912 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, D=1 | net13 | 0.733 | 0.913 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, D=1, CLK=0 | net10 | 1.219 | 1.039 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, D=1, CLK=0 | net1 | 1.223 | 1.080 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B=1 SET_B=1 D=0, CLK=1, D=1, CLK=0 | net14 | 0.712 | 0.912 |

## Runs

| cell | corner | decks | simulated | core-seconds | wall (s) |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | 294 | 276 | 407.4 | 90 |
| sg13g2_dfrbp_2 | slow_1p08V_125C | 812 | 759 | 2021.1 | 327 |
| sg13g2_dllrq_1 | slow_1p08V_125C | 481 | 446 | 722.3 | 131 |
| sg13g2_lgcp_1 | slow_1p08V_125C | 333 | 305 | 437.4 | 89 |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | 5859 | 1611 | 4330.9 | 848 |
