# Pin capacitance against a second simulation

Made by `python -m emberlib check-capacitance --cell sg13g2_dlhq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllrq_1 --cell sg13g2_lgcp_1 --corner slow_1p08V_125C --corner slow_1p08V_150C --liberty liberty`. The second deck ramps the pin at the second slew index and integrates the logged source current; the bound is 3% or 0.1 fF, whichever is larger.

| cell | corner | pin | attribute | written (fF) | second (fF) | error (fF) | bound (fF) | result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | D | rise_capacitance | 2.6547 | 2.6546 | +0.0001 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D | fall_capacitance | 2.6547 | 2.6546 | +0.0000 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D | capacitance | 2.6547 | 2.6546 | +0.0000 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE | rise_capacitance | 3.0590 | 3.0588 | +0.0002 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE | fall_capacitance | 3.0590 | 3.0589 | +0.0001 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE | capacitance | 3.0590 | 3.0589 | +0.0001 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D | rise_capacitance | 2.6578 | 2.6579 | -0.0001 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D | fall_capacitance | 2.6578 | 2.6579 | -0.0001 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D | capacitance | 2.6578 | 2.6579 | -0.0001 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE | rise_capacitance | 3.0621 | 3.0623 | -0.0002 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE | fall_capacitance | 3.0621 | 3.0622 | -0.0001 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE | capacitance | 3.0621 | 3.0623 | -0.0002 | 0.1000 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK | rise_capacitance | 3.5572 | 3.5571 | +0.0001 | 0.1067 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK | fall_capacitance | 3.5572 | 3.5572 | +0.0000 | 0.1067 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | CLK | capacitance | 3.5572 | 3.5572 | +0.0000 | 0.1067 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D | rise_capacitance | 1.6307 | 1.6311 | -0.0004 | 0.1000 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D | fall_capacitance | 1.6308 | 1.6311 | -0.0003 | 0.1000 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | D | capacitance | 1.6308 | 1.6311 | -0.0003 | 0.1000 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B | rise_capacitance | 4.2304 | 4.2306 | -0.0002 | 0.1269 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B | fall_capacitance | 4.0559 | 4.0671 | -0.0112 | 0.1220 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_125C | RESET_B | capacitance | 4.2304 | 4.2306 | -0.0002 | 0.1269 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK | rise_capacitance | 3.5611 | 3.5610 | +0.0001 | 0.1068 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK | fall_capacitance | 3.5611 | 3.5611 | +0.0000 | 0.1068 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | CLK | capacitance | 3.5611 | 3.5611 | +0.0000 | 0.1068 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D | rise_capacitance | 1.6326 | 1.6327 | -0.0001 | 0.1000 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D | fall_capacitance | 1.6326 | 1.6327 | -0.0001 | 0.1000 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | D | capacitance | 1.6326 | 1.6327 | -0.0001 | 0.1000 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B | rise_capacitance | 4.2389 | 4.2364 | +0.0026 | 0.1271 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B | fall_capacitance | 4.0767 | 4.0853 | -0.0086 | 0.1226 | pass |
| sg13g2_dfrbp_2 | slow_1p08V_150C | RESET_B | capacitance | 4.2389 | 4.2364 | +0.0026 | 0.1271 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D | rise_capacitance | 2.6547 | 2.6547 | +0.0001 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D | fall_capacitance | 2.6547 | 2.6547 | +0.0000 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | D | capacitance | 2.6547 | 2.6547 | +0.0001 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N | rise_capacitance | 3.0589 | 3.0591 | -0.0002 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N | fall_capacitance | 3.0590 | 3.0591 | -0.0002 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | GATE_N | capacitance | 3.0590 | 3.0591 | -0.0002 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B | rise_capacitance | 3.2833 | 3.2832 | +0.0001 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B | fall_capacitance | 3.2040 | 3.2044 | -0.0004 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_125C | RESET_B | capacitance | 3.2833 | 3.2832 | +0.0001 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D | rise_capacitance | 2.6577 | 2.6576 | +0.0001 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D | fall_capacitance | 2.6577 | 2.6577 | +0.0000 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | D | capacitance | 2.6577 | 2.6577 | +0.0000 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N | rise_capacitance | 3.0621 | 3.0625 | -0.0004 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N | fall_capacitance | 3.0621 | 3.0625 | -0.0004 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | GATE_N | capacitance | 3.0621 | 3.0625 | -0.0004 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B | rise_capacitance | 3.2854 | 3.2852 | +0.0002 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B | fall_capacitance | 3.2149 | 3.2152 | -0.0003 | 0.1000 | pass |
| sg13g2_dllrq_1 | slow_1p08V_150C | RESET_B | capacitance | 3.2854 | 3.2852 | +0.0002 | 0.1000 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK | rise_capacitance | 5.8527 | 5.8529 | -0.0002 | 0.1756 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK | fall_capacitance | 5.7828 | 5.7833 | -0.0005 | 0.1735 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | CLK | capacitance | 5.8527 | 5.8529 | -0.0002 | 0.1756 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE | rise_capacitance | 2.9353 | 2.9362 | -0.0010 | 0.1000 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE | fall_capacitance | 2.9367 | 2.9375 | -0.0008 | 0.1000 | pass |
| sg13g2_lgcp_1 | slow_1p08V_125C | GATE | capacitance | 2.9367 | 2.9375 | -0.0008 | 0.1000 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK | rise_capacitance | 5.8577 | 5.8578 | -0.0001 | 0.1757 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK | fall_capacitance | 5.7955 | 5.7959 | -0.0004 | 0.1739 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | CLK | capacitance | 5.8577 | 5.8578 | -0.0001 | 0.1757 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE | rise_capacitance | 2.9460 | 2.9466 | -0.0007 | 0.1000 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE | fall_capacitance | 2.9415 | 2.9420 | -0.0005 | 0.1000 | pass |
| sg13g2_lgcp_1 | slow_1p08V_150C | GATE | capacitance | 2.9460 | 2.9466 | -0.0007 | 0.1000 | pass |

Worst: sg13g2_dfrbp_2 slow_1p08V_125C RESET_B fall_capacitance, -0.0112 fF against 0.1220 fF.
