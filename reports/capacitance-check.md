# Pin capacitance against a second simulation

Made by `python -m emberlib check-capacitance --cell sg13g2_dlhq_1 --corner slow_1p08V_125C --corner slow_1p08V_150C --liberty build/liberty` in `make test` (CI on a clean clone, commit 1050e94). The second deck ramps the pin at the second slew index and integrates the logged source current; the bound is 3% or 0.1 fF, whichever is larger.

| cell | corner | pin | attribute | written (fF) | second (fF) | error (fF) | bound (fF) | result |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | slow_1p08V_125C | D | rise_capacitance | 2.6551 | 2.6548 | +0.0003 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D | fall_capacitance | 2.6542 | 2.6548 | -0.0005 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | D | capacitance | 2.6551 | 2.6548 | +0.0003 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE | rise_capacitance | 3.0568 | 3.0588 | -0.0020 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE | fall_capacitance | 3.0586 | 3.0591 | -0.0005 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_125C | GATE | capacitance | 3.0586 | 3.0591 | -0.0005 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D | rise_capacitance | 2.6581 | 2.6578 | +0.0003 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D | fall_capacitance | 2.6573 | 2.6578 | -0.0005 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | D | capacitance | 2.6581 | 2.6578 | +0.0003 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE | rise_capacitance | 3.0601 | 3.0620 | -0.0019 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE | fall_capacitance | 3.0617 | 3.0622 | -0.0005 | 0.1000 | pass |
| sg13g2_dlhq_1 | slow_1p08V_150C | GATE | capacitance | 3.0617 | 3.0622 | -0.0005 | 0.1000 | pass |

Worst: sg13g2_dlhq_1 slow_1p08V_125C GATE rise_capacitance, -0.0020 fF against 0.1000 fF.
