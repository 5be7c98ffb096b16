# Constraints against a second search

Made by `python -m emberlib check-constraints --cell sg13g2_dlhq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllrq_1 --cell sg13g2_lgcp_1 --corner slow_1p08V_125C --corner slow_1p08V_150C --liberty liberty --index liberty --points tests/cases/between-points.toml`. In every constraint table a second search checks the entry with the smallest slews, the entry with the largest, and a point between grid points a quarter of the way across the table's widest cell (in the square root of both indices), where the written value is the table's bilinear interpolation as OpenSTA reads it; a case file may add points. The second search starts from the written value plus and minus 10 ps, runs every trial of the table at once (a flop's hold passes only when its quiet and capture trials both pass) and ends on the smallest passing lattice point, 0.5 ps apart, in the table's searched history. One trial of the other history then runs at that point, and where it fails the search goes on upward with both histories. The bound is 5 ps.

| cell | corner | table | entry | slews (ns) | searched history | other history there | written (ps) | second (ps) | error (ps) | decks | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | 1,1 | 0.0186, 0.0186 | settled | pass | 153.00 | 153.00 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | 8,10 | 2.5074, 2.5074 | settled | pass | 515.00 | 515.00 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | between | 0.043746, 1.3954 | settled | pass | 230.35 | 230.00 | +0.35 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | 1,1 | 0.0186, 0.0186 | settled | pass | 74.50 | 74.50 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | 8,10 | 2.5074, 2.5074 | settled | pass | 20.00 | 20.00 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | between | 0.043746, 1.3954 | settled | pass | -182.97 | -184.00 | +1.03 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | 1,1 | 0.0186, 0.0186 | recent | pass | -139.00 | -139.00 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | 8,10 | 2.5074, 2.5074 | recent | pass | -410.50 | -410.50 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | between | 0.043746, 1.3954 | recent | pass | -69.27 | -69.50 | +0.23 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | 1,1 | 0.0186, 0.0186 | recent | pass | -54.50 | -54.50 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | 8,10 | 2.5074, 2.5074 | recent | pass | -2.00 | -2.00 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling fall | between | 0.043746, 1.3954 | recent | pass | 204.48 | 205.00 | -0.52 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 1,1 | 0.0186 | recent | pass | 121.50 | 121.50 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | 16,1 | 2.5074 | recent | pass | 697.00 | 697.00 | -0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE-min_pulse_width rise | between | 0.10133 | recent | pass | 154.65 | 155.00 | -0.35 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling fall | case | 1.7028, 0.2927 | settled | pass | 250.67 | 250.50 | +0.17 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-setup_falling rise | case | 2.1607, 0.1152 | settled | pass | 491.59 | 491.50 | +0.09 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D-hold_falling rise | case | 0.0849, 2.3158 | recent | pass | -63.28 | -64.50 | +1.22 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | 1,1 | 0.0186, 0.0186 | settled | pass | 151.50 | 151.50 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | 9,10 | 2.5074, 2.5074 | settled | pass | 495.50 | 495.50 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling rise | between | 1.3954, 1.3954 | settled | pass | 392.82 | 393.00 | -0.18 | 10 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | 1,1 | 0.0186, 0.0186 | settled | pass | 75.50 | 75.50 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | 9,10 | 2.5074, 2.5074 | settled | pass | 13.50 | 13.50 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-setup_falling fall | between | 1.3954, 1.3954 | settled | pass | 39.74 | 39.50 | +0.24 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | 1,1 | 0.0186, 0.0186 | recent | pass | -138.50 | -138.50 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | 9,9 | 2.5074, 2.5074 | recent | pass | -399.00 | -399.00 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling rise | between | 1.3954, 1.3954 | recent | pass | -324.97 | -326.00 | +1.03 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | 1,1 | 0.0186, 0.0186 | recent | pass | -56.50 | -56.50 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | 9,9 | 2.5074, 2.5074 | recent | pass | 3.00 | 3.00 | +0.00 | 9 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D-hold_falling fall | between | 1.3954, 1.3954 | recent | pass | -24.92 | -24.50 | -0.42 | 8 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | 1,1 | 0.0186 | recent | pass | 120.00 | 120.00 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | 16,1 | 2.5074 | recent | pass | 648.50 | 648.50 | +0.00 | 11 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE-min_pulse_width rise | between | 0.10133 | recent | pass | 152.62 | 153.00 | -0.38 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | 217.50 | 217.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | 12,11 | 2.5074, 2.5074 | settled | pass | 510.50 | 510.50 | -0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising rise | between | 0.043746, 1.3954 | settled | pass | 53.40 | 52.50 | +0.90 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | 197.50 | 197.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | 12,11 | 2.5074, 2.5074 | settled | pass | 471.00 | 471.00 | -0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-setup_rising fall | between | 0.043746, 1.3954 | settled | pass | -94.04 | -95.50 | +1.46 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | fail, searched on with both | -32.00 | -32.00 | +0.00 | 77 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | 16,14 | 2.5074, 2.5074 | recent | fail, searched on with both | -385.50 | -385.50 | +0.00 | 47 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | between | 0.3714, 1.3954 | recent | fail, searched on with both | -84.43 | -85.50 | +1.07 | 45 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | fail, searched on with both | -15.00 | -15.00 | +0.00 | 63 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | 16,14 | 2.5074, 2.5074 | recent | fail, searched on with both | -288.50 | -288.50 | +0.00 | 45 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising fall | between | 0.3714, 1.3954 | recent | fail, searched on with both | 66.68 | 66.50 | +0.18 | 47 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | 232.50 | 232.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | 10,10 | 2.5074, 2.5074 | settled | pass | 577.50 | 577.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-recovery_rising rise | between | 0.043746, 1.3954 | settled | pass | 68.10 | 68.50 | -0.40 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | -172.50 | -172.50 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | 10,9 | 2.5074, 2.5074 | recent | pass | -551.50 | -551.50 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-removal_rising rise | between | 0.043746, 1.3954 | recent | pass | -45.11 | -45.50 | +0.39 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | fail, searched on with both | 224.50 | 224.50 | +0.00 | 18 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | 14,1 | 2.5074 | settled | pass | 897.00 | 897.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width rise | between | 0.21518 | settled | fail, searched on with both | 277.76 | 277.00 | +0.76 | 18 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 232.00 | 232.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | 14,1 | 2.5074 | settled | fail, searched on with both | 665.50 | 665.50 | +0.00 | 19 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK-min_pulse_width fall | between | 0.21518 | settled | pass | 265.53 | 266.00 | -0.47 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 175.50 | 175.50 | -0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 16,1 | 2.5074 | settled | pass | 918.50 | 918.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B-min_pulse_width fall | between | 0.029849 | settled | pass | 178.09 | 176.50 | +1.59 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | case | 0.7, 0.081 | recent | pass | -199.10 | -199.50 | +0.40 | 23 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | case | 0.4219, 0.0669 | recent | pass | -154.46 | -156.00 | +1.54 | 21 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D-hold_rising rise | case | 1.3731, 0.9991 | recent | fail, searched on with both | -298.43 | -299.50 | +1.07 | 45 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | 219.00 | 219.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | 12,10 | 2.5074, 2.5074 | settled | pass | 492.50 | 492.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising rise | between | 0.043746, 1.3954 | settled | pass | 60.93 | 60.00 | +0.93 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | 193.00 | 193.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | 12,10 | 2.5074, 2.5074 | settled | pass | 448.50 | 448.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-setup_rising fall | between | 0.043746, 1.3954 | settled | pass | -81.82 | -83.00 | +1.18 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | fail, searched on with both | -34.00 | -34.00 | +0.00 | 77 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | 15,14 | 2.5074, 2.5074 | recent | fail, searched on with both | -368.50 | -368.50 | +0.00 | 45 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising rise | between | 1.9912, 1.3954 | recent | fail, searched on with both | -348.31 | -349.50 | +1.19 | 47 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | fail, searched on with both | -14.00 | -14.00 | +0.00 | 63 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | 15,14 | 2.5074, 2.5074 | recent | fail, searched on with both | -271.50 | -271.50 | +0.00 | 45 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D-hold_rising fall | between | 1.9912, 1.3954 | recent | fail, searched on with both | -266.20 | -267.50 | +1.30 | 47 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | 234.00 | 234.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | 8,10 | 2.5074, 2.5074 | settled | pass | 564.50 | 564.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-recovery_rising rise | between | 0.043746, 1.3954 | settled | pass | 75.87 | 76.50 | -0.63 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | -174.00 | -174.00 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | 9,9 | 2.5074, 2.5074 | recent | pass | -539.50 | -539.50 | +0.00 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-removal_rising rise | between | 0.043746, 1.3954 | recent | pass | -53.55 | -54.00 | +0.45 | 9 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | fail, searched on with both | 220.50 | 220.50 | +0.00 | 18 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | 14,1 | 2.5074 | settled | pass | 856.00 | 856.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width rise | between | 0.21518 | settled | fail, searched on with both | 273.59 | 273.00 | +0.59 | 18 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 231.50 | 231.50 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | 14,1 | 2.5074 | settled | fail, searched on with both | 615.50 | 615.50 | +0.00 | 19 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width fall | between | 0.21518 | settled | pass | 260.69 | 261.00 | -0.31 | 10 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 177.00 | 177.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 14,1 | 2.5074 | settled | pass | 857.00 | 857.00 | +0.00 | 11 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B-min_pulse_width fall | between | 0.21518 | settled | pass | 268.60 | 270.50 | -1.90 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | 131.50 | 131.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | 8,10 | 2.5074, 2.5074 | settled | pass | 183.00 | 183.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising rise | between | 0.043746, 1.3954 | settled | pass | -107.95 | -108.50 | +0.55 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | 148.00 | 148.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | 8,10 | 2.5074, 2.5074 | settled | pass | 501.00 | 501.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-setup_rising fall | between | 0.043746, 1.3954 | settled | pass | 229.26 | 229.00 | +0.26 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | -105.00 | -105.00 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | 8,10 | 2.5074, 2.5074 | recent | pass | -166.50 | -166.50 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising rise | between | 0.043746, 1.3954 | recent | pass | 124.61 | 125.00 | -0.39 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | -132.00 | -132.00 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | 8,10 | 2.5074, 2.5074 | recent | pass | -403.50 | -403.50 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D-hold_rising fall | between | 0.043746, 1.3954 | recent | pass | -94.34 | -94.50 | +0.16 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | -31.00 | -31.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | 8,8 | 2.5074, 2.5074 | settled | pass | -136.50 | -136.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-recovery_rising rise | between | 1.5345, 0.043746 | settled | pass | 132.26 | 133.00 | -0.74 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | 67.50 | 67.50 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | 9,8 | 2.5074, 2.5074 | recent | pass | 162.50 | 162.50 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-removal_rising rise | between | 1.3954, 0.043746 | recent | pass | -97.38 | -97.00 | -0.38 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 166.50 | 166.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | 10,1 | 2.5074 | settled | pass | 673.00 | 673.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N-min_pulse_width fall | between | 1.3954 | settled | pass | 517.31 | 519.00 | -1.69 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 120.00 | 120.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | 17,1 | 2.5074 | settled | pass | 710.50 | 710.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B-min_pulse_width fall | between | 1.3284 | settled | pass | 558.48 | 559.00 | -0.52 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | 128.50 | 128.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | 9,11 | 2.5074, 2.5074 | settled | pass | 181.50 | 181.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising rise | between | 1.3954, 1.3954 | settled | pass | 148.63 | 148.50 | +0.13 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | 148.00 | 148.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | 9,11 | 2.5074, 2.5074 | settled | pass | 483.00 | 483.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-setup_rising fall | between | 1.3954, 1.3954 | settled | pass | 380.43 | 381.00 | -0.57 | 10 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | -104.50 | -104.50 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | 9,9 | 2.5074, 2.5074 | recent | pass | -168.00 | -168.00 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising rise | between | 1.3954, 1.3954 | recent | pass | -135.22 | -135.00 | -0.22 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | -133.00 | -133.00 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | 9,9 | 2.5074, 2.5074 | recent | pass | -385.50 | -385.50 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D-hold_rising fall | between | 1.3954, 1.3954 | recent | pass | -315.89 | -316.50 | +0.61 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 1,1 | 0.0186, 0.0186 | settled | pass | -31.50 | -31.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | 8,8 | 2.5074, 2.5074 | settled | pass | -126.00 | -126.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-recovery_rising rise | between | 1.5345, 0.043746 | settled | pass | 117.64 | 117.50 | +0.14 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | 67.00 | 67.00 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | 9,8 | 2.5074, 2.5074 | recent | pass | 151.50 | 151.50 | +0.00 | 9 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-removal_rising rise | between | 1.3954, 0.043746 | recent | pass | -84.91 | -84.50 | -0.41 | 8 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 162.50 | 162.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | 10,1 | 2.5074 | settled | pass | 631.00 | 631.00 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N-min_pulse_width fall | between | 1.3954 | settled | pass | 485.80 | 487.50 | -1.70 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 1,1 | 0.0186 | settled | pass | 118.50 | 118.50 | -0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | 14,1 | 2.5074 | settled | pass | 652.50 | 652.50 | +0.00 | 11 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B-min_pulse_width fall | between | 1.9912 | settled | pass | 600.88 | 602.50 | -1.62 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | 154.00 | 154.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | 10,10 | 2.5074, 2.5074 | recent | fail, searched on with both | 532.50 | 532.50 | +0.00 | 18 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising rise | between | 1.3954, 1.3954 | recent | pass | 380.71 | 381.50 | -0.79 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | 77.50 | 77.50 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | 10,10 | 2.5074, 2.5074 | settled | pass | 136.00 | 136.00 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-setup_rising fall | between | 1.3954, 1.3954 | settled | pass | 130.31 | 131.00 | -0.69 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | -83.00 | -83.00 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | 11,10 | 2.5074, 2.5074 | recent | pass | -418.50 | -418.50 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising rise | between | 1.9912, 1.3954 | recent | pass | -374.38 | -374.50 | +0.12 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | -52.50 | -52.50 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | 11,10 | 2.5074, 2.5074 | recent | pass | -78.00 | -78.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE-hold_rising fall | between | 1.9912, 1.3954 | recent | pass | -129.03 | -129.00 | -0.03 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | pass | 105.50 | 105.50 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | 14,1 | 2.5074 | settled | pass | 697.50 | 697.50 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width rise | between | 1.3954 | settled | pass | 536.08 | 537.50 | -1.42 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 1,1 | 0.0186 | recent | pass | 184.00 | 184.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | 14,1 | 2.5074 | recent | pass | 738.00 | 738.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK-min_pulse_width fall | between | 1.3954 | recent | pass | 569.44 | 571.00 | -1.56 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | 155.00 | 155.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | 10,10 | 2.5074, 2.5074 | recent | fail, searched on with both | 524.00 | 524.00 | +0.00 | 19 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising rise | between | 1.3954, 1.3954 | recent | fail, searched on with both | 379.81 | 381.00 | -1.19 | 18 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | 1,1 | 0.0186, 0.0186 | settled | pass | 75.50 | 75.50 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | 10,10 | 2.5074, 2.5074 | settled | pass | 110.50 | 110.50 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-setup_rising fall | between | 1.3954, 1.3954 | settled | pass | 116.88 | 117.50 | -0.62 | 8 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | 1,1 | 0.0186, 0.0186 | recent | pass | -85.00 | -85.00 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | 11,9 | 2.5074, 2.5074 | recent | pass | -413.50 | -413.50 | +0.00 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising rise | between | 1.9912, 1.3954 | recent | pass | -366.28 | -366.50 | +0.22 | 9 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | 1,1 | 0.0186, 0.0186 | recent | pass | -52.00 | -52.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | 11,9 | 2.5074, 2.5074 | recent | pass | -57.00 | -57.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising fall | between | 1.9912, 1.3954 | recent | pass | -110.32 | -110.00 | -0.32 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 1,1 | 0.0186 | settled | pass | 106.00 | 106.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | 14,1 | 2.5074 | settled | pass | 669.00 | 669.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width rise | between | 1.9912 | settled | pass | 599.41 | 600.50 | -1.09 | 10 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 1,1 | 0.0186 | recent | pass | 182.00 | 182.00 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | 14,1 | 2.5074 | recent | pass | 696.50 | 696.50 | +0.00 | 11 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK-min_pulse_width fall | between | 1.9912 | recent | pass | 629.97 | 631.50 | -1.53 | 11 | pass |

Worst: sg13g2_dfrbp_2 slow_1p08V_150C RESET_B-min_pulse_width fall at between, -1.90 ps against 5 ps.
