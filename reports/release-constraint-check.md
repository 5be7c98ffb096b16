# Constraints against a second search

Made by `python -m emberlib check-constraints --cell sg13g2_dlhq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllrq_1 --cell sg13g2_lgcp_1 --cell sg13g2_sdfbbp_1 --corner slow_1p08V_125C --corner slow_1p08V_150C --liberty liberty`. For the smallest-slew and the largest-slew entry of every constraint table, a second search starts from the written value plus and minus 10 ps, runs every trial of the table at once (a flop's hold passes only when its quiet and capture trials both pass) and finds the boundary to 0.5 ps. The bound is 5 ps.

| cell | corner | table | entry | slews (ns) | written (ps) | second (ps) | error (ps) | decks | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | 1,1 | 0.0186, 0.0186 | 152.83 | 152.83 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | 4,4 | 2.5074, 2.5074 | 514.89 | 514.89 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | 1,1 | 0.0186, 0.0186 | 74.22 | 74.22 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | 4,4 | 2.5074, 2.5074 | 19.87 | 19.87 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | 1,1 | 0.0186, 0.0186 | -142.09 | -142.40 | +0.31 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | 4,4 | 2.5074, 2.5074 | -423.18 | -423.18 | +0.00 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | 1,1 | 0.0186, 0.0186 | -59.57 | -59.57 | +0.00 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | 4,4 | 2.5074, 2.5074 | -10.77 | -10.77 | +0.00 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 1,1 | 0.0186 | 116.12 | 115.81 | +0.31 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 4,1 | 2.5074 | 689.05 | 689.05 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | 1,1 | 0.0186, 0.0186 | 151.37 | 151.05 | +0.31 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | 4,4 | 2.5074, 2.5074 | 495.38 | 495.38 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | 1,1 | 0.0186, 0.0186 | 75.20 | 75.20 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | 4,4 | 2.5074, 2.5074 | 13.29 | 13.29 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | 1,1 | 0.0186, 0.0186 | -141.11 | -141.11 | +0.00 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | 4,4 | 2.5074, 2.5074 | -407.67 | -407.67 | +0.00 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | 1,1 | 0.0186, 0.0186 | -61.04 | -61.04 | +0.00 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | 4,4 | 2.5074, 2.5074 | -4.41 | -4.41 | -0.00 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | 1,1 | 0.0186 | 115.14 | 115.14 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | 4,1 | 2.5074 | 641.03 | 641.03 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | 203.61 | 203.61 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | 4,4 | 2.5074, 2.5074 | 506.49 | 506.49 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | 193.36 | 193.36 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | 4,4 | 2.5074, 2.5074 | 469.97 | 469.97 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | -70.80 | -71.11 | +0.31 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | 4,4 | 2.5074, 2.5074 | -398.27 | -398.27 | +0.00 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | -34.67 | -34.67 | +0.00 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | 4,4 | 2.5074, 2.5074 | -309.69 | -309.69 | +0.00 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | 218.26 | 218.26 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | 573.78 | 573.78 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | -174.32 | -174.32 | +0.00 | 8 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | -552.48 | -552.48 | +0.00 | 8 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | 1,1 | 0.0186 | 222.95 | 222.95 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | 4,1 | 2.5074 | 897.20 | 897.20 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | 1,1 | 0.0186 | 218.07 | 218.07 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | 4,1 | 2.5074 | 664.95 | 664.95 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | 175.14 | 175.14 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 4,1 | 2.5074 | 911.89 | 911.89 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | 205.08 | 205.08 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | 4,4 | 2.5074, 2.5074 | 487.79 | 487.79 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | 188.48 | 188.16 | +0.31 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | 4,4 | 2.5074, 2.5074 | 447.37 | 447.37 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | -71.78 | -71.78 | +0.00 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | 4,4 | 2.5074, 2.5074 | -380.73 | -380.73 | +0.00 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | -34.18 | -34.18 | +0.00 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | 4,4 | 2.5074, 2.5074 | -291.58 | -291.58 | +0.00 | 17 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | 219.73 | 219.73 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | 560.26 | 560.26 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | -175.29 | -175.29 | +0.00 | 8 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | -539.99 | -539.99 | +0.00 | 8 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | 1,1 | 0.0186 | 219.04 | 219.04 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | 4,1 | 2.5074 | 856.14 | 856.14 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | 1,1 | 0.0186 | 217.58 | 217.58 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | 4,1 | 2.5074 | 614.60 | 614.60 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | 177.09 | 177.09 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 4,1 | 2.5074 | 851.05 | 851.05 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | 131.35 | 131.35 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | 4,4 | 2.5074, 2.5074 | 182.69 | 182.69 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | 147.95 | 147.95 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | 4,4 | 2.5074, 2.5074 | 500.80 | 500.80 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | -110.84 | -111.15 | +0.31 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | 4,4 | 2.5074, 2.5074 | -175.55 | -175.55 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | -136.23 | -136.23 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | 4,4 | 2.5074, 2.5074 | -415.81 | -415.81 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | -30.76 | -31.07 | +0.31 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | -136.53 | -136.53 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | 63.96 | 63.96 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | 161.89 | 161.89 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | 1,1 | 0.0186 | 166.85 | 166.54 | +0.31 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | 4,1 | 2.5074 | 672.87 | 672.87 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | 120.02 | 119.71 | +0.31 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 4,1 | 2.5074 | 710.54 | 710.54 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | 128.91 | 128.59 | +0.31 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | 4,4 | 2.5074, 2.5074 | 181.13 | 181.13 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | 147.95 | 147.95 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | 4,4 | 2.5074, 2.5074 | 482.63 | 482.63 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | -109.86 | -109.86 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | 4,4 | 2.5074, 2.5074 | -174.55 | -174.55 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | -136.72 | -136.72 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | 4,4 | 2.5074, 2.5074 | -395.51 | -395.51 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | -31.25 | -31.56 | +0.31 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | -126.08 | -126.08 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | 63.96 | 63.65 | +0.31 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | 151.24 | 151.24 | +0.00 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | 1,1 | 0.0186 | 162.46 | 162.46 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | 4,1 | 2.5074 | 630.67 | 630.67 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | 118.56 | 118.56 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 4,1 | 2.5074 | 652.35 | 652.35 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 1,1 | 0.0186, 0.0186 | 147.95 | 147.64 | +0.31 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 4,4 | 2.5074, 2.5074 | 532.14 | 532.14 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | 1,1 | 0.0186, 0.0186 | 77.15 | 77.15 | +0.00 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | 4,4 | 2.5074, 2.5074 | 135.58 | 135.58 | +0.00 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | 1,1 | 0.0186, 0.0186 | -85.94 | -85.94 | +0.00 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | 4,4 | 2.5074, 2.5074 | -420.66 | -420.66 | +0.00 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | 1,1 | 0.0186, 0.0186 | -54.69 | -54.69 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | 4,4 | 2.5074, 2.5074 | -86.75 | -86.75 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 1,1 | 0.0186 | 105.39 | 105.39 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 4,1 | 2.5074 | 697.46 | 697.46 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 1,1 | 0.0186 | 176.12 | 176.12 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 4,1 | 2.5074 | 729.89 | 729.89 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | 1,1 | 0.0186, 0.0186 | 148.44 | 148.44 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | 4,4 | 2.5074, 2.5074 | 524.06 | 524.06 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | 1,1 | 0.0186, 0.0186 | 75.68 | 75.37 | +0.31 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | 4,4 | 2.5074, 2.5074 | 110.67 | 110.67 | +0.00 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | 1,1 | 0.0186, 0.0186 | -86.91 | -87.23 | +0.31 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | 4,4 | 2.5074, 2.5074 | -414.91 | -414.91 | +0.00 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | 1,1 | 0.0186, 0.0186 | -53.71 | -53.71 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | 4,4 | 2.5074, 2.5074 | -64.12 | -64.12 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 1,1 | 0.0186 | 105.88 | 105.88 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 4,1 | 2.5074 | 668.58 | 668.58 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 1,1 | 0.0186 | 175.14 | 175.14 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 4,1 | 2.5074 | 689.94 | 689.94 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | 218.26 | 218.26 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-setup_rising rise | 4,4 | 2.5074, 2.5074 | 569.24 | 569.24 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | 279.30 | 279.30 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-setup_rising fall | 4,4 | 2.5074, 2.5074 | 410.74 | 410.74 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | -151.85 | -152.17 | +0.31 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-hold_rising rise | 4,4 | 2.5074, 2.5074 | -537.65 | -537.65 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | -162.60 | -162.91 | +0.31 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | D-hold_rising fall | 4,4 | 2.5074, 2.5074 | -328.03 | -328.03 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-setup_rising rise | 1,1 | 0.0186, 0.0186 | 263.67 | 263.67 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-setup_rising rise | 4,4 | 2.5074, 2.5074 | 702.14 | 702.14 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-setup_rising fall | 1,1 | 0.0186, 0.0186 | 335.94 | 335.63 | +0.31 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-setup_rising fall | 4,4 | 2.5074, 2.5074 | 480.73 | 480.73 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-hold_rising rise | 1,1 | 0.0186, 0.0186 | -196.29 | -196.29 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-hold_rising rise | 4,4 | 2.5074, 2.5074 | -673.57 | -673.57 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-hold_rising fall | 1,1 | 0.0186, 0.0186 | -214.84 | -214.84 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCD-hold_rising fall | 4,4 | 2.5074, 2.5074 | -406.31 | -406.31 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-setup_rising rise | 1,1 | 0.0186, 0.0186 | 340.33 | 340.02 | +0.31 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-setup_rising rise | 4,4 | 2.5074, 2.5074 | 634.32 | 634.32 | +0.00 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-setup_rising fall | 1,1 | 0.0186, 0.0186 | 282.23 | 282.23 | +0.00 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-setup_rising fall | 4,4 | 2.5074, 2.5074 | 389.13 | 389.13 | +0.00 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-hold_rising rise | 1,1 | 0.0186, 0.0186 | -167.48 | -167.79 | +0.31 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-hold_rising rise | 4,4 | 2.5074, 2.5074 | -224.78 | -224.78 | +0.00 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-hold_rising fall | 1,1 | 0.0186, 0.0186 | -166.02 | -166.02 | +0.00 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SCE-hold_rising fall | 4,4 | 2.5074, 2.5074 | -289.10 | -289.10 | +0.00 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | 119.63 | 119.63 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | 253.00 | 253.00 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | -64.94 | -65.25 | +0.31 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | -208.83 | -208.83 | +0.00 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | 60.55 | 60.23 | +0.31 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | 325.19 | 325.19 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | 46.39 | 46.39 | +0.00 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | 140.73 | 140.73 | +0.00 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 1,1 | 0.0186 | 172.22 | 172.22 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 4,1 | 2.5074 | 676.27 | 676.27 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 1,1 | 0.0186 | 208.80 | 208.80 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 4,1 | 2.5074 | 659.37 | 659.37 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | 234.17 | 234.17 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 4,1 | 2.5074 | 929.33 | 929.33 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SET_B-min_pulse_width fall | 1,1 | 0.0186 | 144.90 | 144.59 | +0.31 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_125C | SET_B-min_pulse_width fall | 4,1 | 2.5074 | 963.78 | 963.78 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | 218.75 | 218.44 | +0.31 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-setup_rising rise | 4,4 | 2.5074, 2.5074 | 554.76 | 554.76 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | 273.44 | 273.44 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-setup_rising fall | 4,4 | 2.5074, 2.5074 | 393.33 | 393.33 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | -154.30 | -154.30 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-hold_rising rise | 4,4 | 2.5074, 2.5074 | -524.54 | -524.54 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | -159.18 | -159.18 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | D-hold_rising fall | 4,4 | 2.5074, 2.5074 | -309.33 | -309.33 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-setup_rising rise | 1,1 | 0.0186, 0.0186 | 265.62 | 265.62 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-setup_rising rise | 4,4 | 2.5074, 2.5074 | 680.93 | 680.93 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-setup_rising fall | 1,1 | 0.0186, 0.0186 | 328.61 | 328.61 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-setup_rising fall | 4,4 | 2.5074, 2.5074 | 452.47 | 452.47 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-hold_rising rise | 1,1 | 0.0186, 0.0186 | -199.71 | -200.02 | +0.31 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-hold_rising rise | 4,4 | 2.5074, 2.5074 | -652.98 | -652.98 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-hold_rising fall | 1,1 | 0.0186, 0.0186 | -209.96 | -209.96 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCD-hold_rising fall | 4,4 | 2.5074, 2.5074 | -376.03 | -376.03 | +0.00 | 17 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-setup_rising rise | 1,1 | 0.0186, 0.0186 | 334.47 | 334.47 | +0.00 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-setup_rising rise | 4,4 | 2.5074, 2.5074 | 622.40 | 622.40 | +0.00 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-setup_rising fall | 1,1 | 0.0186, 0.0186 | 276.37 | 276.37 | +0.00 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-setup_rising fall | 4,4 | 2.5074, 2.5074 | 366.77 | 366.77 | +0.00 | 18 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-hold_rising rise | 1,1 | 0.0186, 0.0186 | -170.90 | -171.21 | +0.31 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-hold_rising rise | 4,4 | 2.5074, 2.5074 | -224.33 | -224.33 | +0.00 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-hold_rising fall | 1,1 | 0.0186, 0.0186 | -162.11 | -162.11 | +0.00 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-hold_rising fall | 4,4 | 2.5074, 2.5074 | -262.00 | -262.00 | +0.00 | 34 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | 118.16 | 117.85 | +0.31 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | 239.35 | 239.35 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | -64.45 | -64.45 | +0.00 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | -195.22 | -195.22 | +0.00 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | 59.57 | 59.57 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SET_B-recovery_rising rise | 4,4 | 2.5074, 2.5074 | 331.91 | 331.91 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | 45.90 | 45.90 | +0.00 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SET_B-removal_rising rise | 4,4 | 2.5074, 2.5074 | 134.25 | 134.25 | +0.00 | 8 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 1,1 | 0.0186 | 172.22 | 172.22 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 4,1 | 2.5074 | 641.98 | 641.98 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 1,1 | 0.0186 | 206.85 | 206.85 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 4,1 | 2.5074 | 609.44 | 609.44 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | 233.19 | 233.19 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 4,1 | 2.5074 | 859.04 | 859.04 | +0.00 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SET_B-min_pulse_width fall | 1,1 | 0.0186 | 142.95 | 142.64 | +0.31 | 9 | pass |
| sg13g2_sdfbbp_1 | slow_1p08V_150C | SET_B-min_pulse_width fall | 4,1 | 2.5074 | 892.02 | 892.02 | +0.00 | 9 | pass |

Worst: sg13g2_dllrq_1 slow_1p08V_150C D-setup_rising rise entry 1,1, +0.31 ps against 5 ps.
