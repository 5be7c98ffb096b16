# Constraints against a second search

Made by `python -m emberlib check-constraints --cell sg13g2_dlhq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllrq_1 --cell sg13g2_lgcp_1 --corner slow_1p08V_125C --corner slow_1p08V_150C --liberty liberty --index liberty --points tests/cases/between-points.toml`. In every constraint table a second search checks the entry with the smallest slews, the entry with the largest, and a point between grid points a quarter of the way across the table's widest cell (in the square root of both indices), where the written value is the table's bilinear interpolation as OpenSTA reads it; a case file may add points. The second search runs every trial of the table at once (a flop's hold passes only when its quiet and capture trials both pass). It first tries to prove the lattice point at or above the written value (0.5 ps apart): every trial of every history must pass there, and the combined verdict must fail one step below (found by proof). Where either verdict differs, it searches every history together for the smallest lattice point at which all pass, from the proof's two verdicts and 2.5 ps out on the side they leave open, a bracket that widens where it is wrong (found by search). The bound is 5 ps.

| cell | corner | table | entry | slews (ns) | searched history | other history there | found by | written (ps) | second (ps) | error (ps) | decks | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 153.00 | 153.00 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | 8,10 | 2.5074, 2.5074 | settled | pass | proof | 515.00 | 515.00 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | between | 0.043746, 1.3954 | settled | searched together | search | 230.35 | 230.00 | +0.35 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 74.50 | 74.50 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | 8,10 | 2.5074, 2.5074 | settled | pass | proof | 20.00 | 20.00 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | between | 0.043746, 1.3954 | settled | searched together | search | -182.97 | -184.00 | +1.03 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -139.00 | -139.00 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | 8,10 | 2.5074, 2.5074 | recent | pass | proof | -410.50 | -410.50 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | between | 0.043746, 1.3954 | recent | pass | proof | -69.27 | -69.00 | -0.27 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -54.50 | -54.50 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | 8,10 | 2.5074, 2.5074 | recent | pass | proof | -2.00 | -2.00 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | between | 0.043746, 1.3954 | recent | searched together | search | 204.48 | 205.00 | -0.52 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 1,1 | 0.0186 | recent | pass | proof | 121.50 | 121.50 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 16,1 | 2.5074 | recent | pass | proof | 697.00 | 697.00 | -0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | between | 0.10133 | recent | pass | proof | 154.65 | 155.00 | -0.35 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | case | 1.7028, 0.2927 | settled | searched together | search | 250.67 | 250.50 | +0.17 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | case | 2.1607, 0.1152 | settled | searched together | search | 491.59 | 491.50 | +0.09 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | case | 0.0849, 2.3158 | recent | searched together | search | -63.28 | -64.50 | +1.22 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 151.00 | 151.00 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | 9,10 | 2.5074, 2.5074 | settled | pass | proof | 495.50 | 495.50 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | between | 1.3954, 1.3954 | settled | pass | proof | 392.82 | 393.00 | -0.18 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 75.00 | 75.00 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | 9,10 | 2.5074, 2.5074 | settled | pass | proof | 13.50 | 13.50 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | between | 1.3954, 1.3954 | settled | searched together | search | 40.04 | 40.00 | +0.04 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -138.50 | -138.50 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | 9,10 | 2.5074, 2.5074 | recent | pass | proof | -399.00 | -399.00 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | between | 1.3954, 1.3954 | recent | searched together | search | -324.88 | -326.00 | +1.12 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -56.50 | -56.50 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | 9,10 | 2.5074, 2.5074 | recent | pass | proof | 3.00 | 3.00 | +0.00 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | between | 1.3954, 1.3954 | recent | pass | proof | -24.92 | -24.50 | -0.42 | 3 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | 1,1 | 0.0186 | recent | pass | proof | 120.00 | 120.00 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | 16,1 | 2.5074 | recent | pass | proof | 648.50 | 648.50 | +0.00 | 5 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | between | 0.10133 | recent | pass | proof | 152.62 | 153.00 | -0.38 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 215.50 | 215.50 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | 12,12 | 2.5074, 2.5074 | settled | pass | proof | 511.00 | 511.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | between | 0.043746, 1.3954 | settled | searched together | search | 53.08 | 52.50 | +0.58 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 196.50 | 196.50 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | 12,12 | 2.5074, 2.5074 | settled | pass | proof | 471.00 | 471.00 | -0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | between | 0.043746, 1.3954 | settled | searched together | search | -94.44 | -95.50 | +1.06 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -32.00 | -32.00 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | 16,14 | 2.5074, 2.5074 | recent | pass | proof | -385.50 | -385.50 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | between | 0.3714, 1.3954 | recent | searched together | search | -84.43 | -85.50 | +1.07 | 23 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -15.00 | -15.00 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | 16,14 | 2.5074, 2.5074 | recent | pass | proof | -288.50 | -288.50 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | between | 0.3714, 1.3954 | recent | searched together | search | 66.68 | 66.50 | +0.18 | 19 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 230.00 | 230.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | 10,10 | 2.5074, 2.5074 | settled | pass | proof | 577.50 | 577.50 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | between | 0.043746, 1.3954 | settled | pass | proof | 68.10 | 68.50 | -0.40 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -172.50 | -172.50 | +0.00 | 3 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | 10,9 | 2.5074, 2.5074 | recent | pass | proof | -551.50 | -551.50 | +0.00 | 3 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | between | 0.043746, 1.3954 | recent | searched together | search | -45.11 | -45.50 | +0.39 | 8 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | pass | proof | 224.50 | 224.50 | +0.00 | 6 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | 14,1 | 2.5074 | settled | pass | proof | 897.00 | 897.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | between | 0.21518 | settled | searched together | search | 277.76 | 277.00 | +0.76 | 12 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 230.00 | 230.00 | +0.00 | 6 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | 14,1 | 2.5074 | settled | pass | proof | 665.50 | 665.50 | +0.00 | 6 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | between | 0.21518 | settled | pass | proof | 265.14 | 265.50 | -0.36 | 6 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 175.50 | 175.50 | -0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 16,1 | 2.5074 | settled | pass | proof | 918.50 | 918.50 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | between | 0.029849 | settled | searched together | search | 178.09 | 176.50 | +1.59 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | case | 0.7, 0.081 | recent | searched together | search | -199.08 | -199.50 | +0.42 | 25 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | case | 0.4219, 0.0669 | recent | searched together | search | -154.46 | -156.00 | +1.54 | 27 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | case | 1.3731, 0.9991 | recent | searched together | search | -298.43 | -299.00 | +0.57 | 24 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 217.00 | 217.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | 12,10 | 2.5074, 2.5074 | settled | pass | proof | 493.00 | 493.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | between | 0.043746, 1.3954 | settled | searched together | search | 60.93 | 60.00 | +0.93 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 192.00 | 192.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | 12,10 | 2.5074, 2.5074 | settled | pass | proof | 448.00 | 448.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | between | 0.043746, 1.3954 | settled | searched together | search | -81.99 | -83.50 | +1.51 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -33.50 | -33.50 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | 16,14 | 2.5074, 2.5074 | recent | pass | proof | -368.50 | -368.50 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | between | 0.3714, 1.3954 | recent | searched together | search | -88.38 | -89.00 | +0.62 | 24 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -14.00 | -14.00 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | 16,14 | 2.5074, 2.5074 | recent | pass | proof | -271.50 | -271.50 | +0.00 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | between | 0.3714, 1.3954 | recent | searched together | search | 57.66 | 57.50 | +0.16 | 19 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 232.00 | 232.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | 9,10 | 2.5074, 2.5074 | settled | pass | proof | 564.50 | 564.50 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | between | 0.043746, 1.3954 | settled | searched together | search | 75.89 | 76.50 | -0.61 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -174.00 | -174.00 | +0.00 | 3 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | 9,9 | 2.5074, 2.5074 | recent | pass | proof | -539.50 | -539.50 | +0.00 | 3 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | between | 0.043746, 1.3954 | recent | searched together | search | -53.55 | -54.00 | +0.45 | 8 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | pass | proof | 220.50 | 220.50 | +0.00 | 6 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | 14,1 | 2.5074 | settled | pass | proof | 856.00 | 856.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | between | 0.21518 | settled | searched together | search | 273.59 | 273.00 | +0.59 | 12 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 230.00 | 230.00 | +0.00 | 6 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | 14,1 | 2.5074 | settled | pass | proof | 615.00 | 615.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | between | 0.21518 | settled | pass | proof | 260.31 | 260.50 | -0.19 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 177.00 | 177.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 14,1 | 2.5074 | settled | pass | proof | 857.00 | 857.00 | +0.00 | 5 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | between | 0.21518 | settled | searched together | search | 268.60 | 270.50 | -1.90 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 131.50 | 131.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | 8,11 | 2.5074, 2.5074 | settled | pass | proof | 183.00 | 183.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | between | 0.043746, 1.3954 | settled | searched together | search | -107.95 | -108.50 | +0.55 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 148.00 | 148.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | 8,11 | 2.5074, 2.5074 | settled | pass | proof | 501.00 | 501.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | between | 0.043746, 1.3954 | settled | searched together | search | 229.20 | 229.00 | +0.20 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -105.00 | -105.00 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | 8,10 | 2.5074, 2.5074 | recent | pass | proof | -166.50 | -166.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | between | 0.043746, 1.3954 | recent | pass | proof | 124.61 | 125.00 | -0.39 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -132.00 | -132.00 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | 8,10 | 2.5074, 2.5074 | recent | pass | proof | -403.50 | -403.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | between | 0.043746, 1.3954 | recent | searched together | search | -94.34 | -94.50 | +0.16 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | -31.00 | -31.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 8,8 | 2.5074, 2.5074 | settled | pass | proof | -136.50 | -136.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | between | 1.5345, 0.043746 | settled | searched together | search | 132.26 | 133.00 | -0.74 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | 67.50 | 67.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 9,8 | 2.5074, 2.5074 | recent | pass | proof | 162.50 | 162.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | between | 1.3954, 0.043746 | recent | pass | proof | -97.38 | -97.00 | -0.38 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 166.50 | 166.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | 10,1 | 2.5074 | settled | pass | proof | 673.00 | 673.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | between | 1.3954 | settled | searched together | search | 517.31 | 519.00 | -1.69 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 120.00 | 120.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 17,1 | 2.5074 | settled | pass | proof | 710.50 | 710.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | between | 1.3284 | settled | searched together | search | 558.48 | 559.00 | -0.52 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 128.50 | 128.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | 9,11 | 2.5074, 2.5074 | settled | pass | proof | 181.50 | 181.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | between | 1.3954, 1.3954 | settled | searched together | search | 148.63 | 148.50 | +0.13 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 148.00 | 148.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | 9,11 | 2.5074, 2.5074 | settled | pass | proof | 483.00 | 483.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | between | 1.3954, 1.3954 | settled | searched together | search | 380.43 | 381.00 | -0.57 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -104.50 | -104.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | 9,10 | 2.5074, 2.5074 | recent | pass | proof | -168.00 | -168.00 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | between | 1.3954, 1.3954 | recent | pass | proof | -135.22 | -135.00 | -0.22 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -133.00 | -133.00 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | 9,10 | 2.5074, 2.5074 | recent | pass | proof | -385.50 | -385.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | between | 1.3954, 1.3954 | recent | searched together | search | -315.80 | -316.50 | +0.70 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | proof | -31.50 | -31.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 8,8 | 2.5074, 2.5074 | settled | pass | proof | -126.00 | -126.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | between | 1.5345, 0.043746 | settled | searched together | search | 117.64 | 117.50 | +0.14 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | 66.50 | 66.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 9,8 | 2.5074, 2.5074 | recent | pass | proof | 151.50 | 151.50 | +0.00 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | between | 1.3954, 0.043746 | recent | pass | proof | -84.91 | -84.50 | -0.41 | 3 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 162.50 | 162.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | 10,1 | 2.5074 | settled | pass | proof | 631.00 | 631.00 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | between | 1.3954 | settled | searched together | search | 485.80 | 487.50 | -1.70 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | proof | 118.50 | 118.50 | -0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 15,1 | 2.5074 | settled | pass | proof | 652.50 | 652.50 | +0.00 | 5 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | between | 1.9912 | settled | searched together | search | 600.88 | 602.50 | -1.62 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | 154.00 | 154.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 10,10 | 2.5074, 2.5074 | recent | pass | proof | 534.00 | 534.00 | +0.00 | 6 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | between | 1.3954, 1.3954 | recent | searched together | search | 386.86 | 388.00 | -1.14 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 77.50 | 77.50 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | 10,10 | 2.5074, 2.5074 | settled | pass | proof | 135.50 | 135.50 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | between | 1.3954, 1.3954 | settled | searched together | search | 130.31 | 131.00 | -0.69 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -83.00 | -83.00 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | 11,11 | 2.5074, 2.5074 | recent | pass | proof | -418.00 | -418.00 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | between | 1.9912, 1.3954 | recent | searched together | search | -374.29 | -374.50 | +0.21 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -52.50 | -52.50 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | 11,11 | 2.5074, 2.5074 | recent | pass | proof | -78.00 | -78.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | between | 1.9912, 1.3954 | recent | pass | proof | -129.03 | -129.00 | -0.03 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | pass | proof | 105.50 | 105.50 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 17,1 | 2.5074 | settled | pass | proof | 697.50 | 697.50 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | between | 1.9912 | settled | searched together | search | 626.00 | 627.50 | -1.50 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 1,1 | 0.0186 | recent | pass | proof | 183.50 | 183.50 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 17,1 | 2.5074 | recent | pass | proof | 738.00 | 738.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | between | 1.9912 | recent | searched together | search | 665.73 | 667.50 | -1.77 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 8,7 | 1.263, 0.84862 | recent | pass | proof | 366.00 | 366.00 | +0.00 | 6 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 8,8 | 1.263, 1.263 | recent | pass | proof | 367.50 | 367.50 | +0.00 | 6 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 9,7 | 1.8324, 0.84862 | recent | pass | proof | 445.00 | 445.00 | +0.00 | 6 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 9,8 | 1.8324, 1.263 | recent | pass | proof | 445.50 | 445.50 | +0.00 | 6 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | case | 1.9709, 1.3969 | recent | searched together | search | 462.59 | 463.50 | -0.91 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | 155.00 | 155.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | 10,10 | 2.5074, 2.5074 | recent | pass | proof | 524.50 | 524.50 | +0.00 | 6 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | between | 1.3954, 1.3954 | recent | searched together | search | 382.96 | 384.00 | -1.04 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | proof | 75.50 | 75.50 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | 10,10 | 2.5074, 2.5074 | settled | pass | proof | 110.50 | 110.50 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | between | 1.3954, 1.3954 | settled | searched together | search | 116.79 | 117.50 | -0.71 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -85.00 | -85.00 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | 11,9 | 2.5074, 2.5074 | recent | pass | proof | -413.50 | -413.50 | +0.00 | 3 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | between | 1.9912, 1.3954 | recent | searched together | search | -366.19 | -366.50 | +0.31 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | proof | -52.00 | -52.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | 11,9 | 2.5074, 2.5074 | recent | pass | proof | -57.00 | -57.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | between | 1.9912, 1.3954 | recent | pass | proof | -110.32 | -110.00 | -0.32 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | pass | proof | 106.00 | 106.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 14,1 | 2.5074 | settled | pass | proof | 669.00 | 669.00 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | between | 1.9912 | settled | searched together | search | 599.41 | 600.50 | -1.09 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 1,1 | 0.0186 | recent | pass | proof | 181.50 | 181.50 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 14,1 | 2.5074 | recent | pass | proof | 696.50 | 696.50 | +0.00 | 5 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | between | 1.9912 | recent | searched together | search | 629.97 | 631.50 | -1.53 | 9 | pass |

Worst: sg13g2_dfrbp_2 slow_1p08V_150C RESET_B-min_pulse_width fall at between, -1.90 ps against 5 ps.
