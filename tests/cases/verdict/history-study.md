# History study

Test input of the verdict tests, in the layout of the committed study. CLK to Q rise has no row on
purpose.

| cell | corner | group | table | recent - settled (ps) | (%) | recent 0.2 ns - recent (ps) | worse |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | cell_fall | +1.62 | +0.63 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc CLK-Q | fall_transition | +0.08 | +0.30 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 1/cell_fall | -2.00 | -0.31 |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | arc RESET_B-Q | 2/cell_fall | +3.00 | +0.48 |  | recent |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-setup_rising | rise | -5.00 |  |  | settled |
| sg13g2_dfrbp_2 | slow_1p08V_125C | constraint D-hold_rising | rise | +24.00 |  | +19.0 | recent |

## Floating nodes

Not part of this test input.
