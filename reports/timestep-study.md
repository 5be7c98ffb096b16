# Time-step study

Made by `python -m emberlib report-step --record build/step-study/decks2.json --record build/step-study/trials2.json` on 41927a6: 16800 decks, 3144 simulated, 7800 core-seconds. Every deck of `tests/cases/timestep-study.toml` runs at fast_1p65V_m40C, fast_1p65V_150C, slow_1p08V_m40C, slow_1p08V_150C at the 0.1 ps reference (.options reltol=1e-6 trtol=1, cap 0.1p), at the fixed step (cap 1.9p, default tolerances) and under .options reltol=1e-6 trtol=1 at caps of 10p, 2p, 1p (capped, capped2, capped1). A setting holds a template where every delay, slew and crossing time is within 0.1 ps of the reference, every capacitance within 0.1%, every state node within 0.1% of the supply, no run stops with timestep too small, and each fine sweep (0.01 ps, at fast_1p65V_m40C at the smallest slews, and at the 12 entries whose crossings missed most at the capped setting, each at its own corner and slews) moves its boundary by less than 0.1 ps.

| template | setting | decks | worst time (ps) | worst capacitance (%) | worst node (% of supply) | largest boundary shift (ps) | retried | failed | holds | used |
|---|---|---|---|---|---|---|---|---|---|---|
| delay | fixed | 136 | 0.206 |  |  | | 0 | 0 | no |  |
| delay | capped | 136 | 0.132 |  |  | | 0 | 0 | no |  |
| delay | capped2 | 136 | 0.056 |  |  | | 0 | 0 | yes | yes |
| delay | capped1 | 136 | 0.030 |  |  | | 0 | 0 | yes |  |
| constraint | fixed | 496 | 0.774 |  |  | 0.060 | 0 | 0 | no |  |
| constraint | capped | 496 | 2.237 |  |  | 0.140 | 0 | 0 | no |  |
| constraint | capped2 | 496 | 0.336 |  |  | 0.010 | 0 | 0 | no |  |
| constraint | capped1 | 496 | 0.087 |  |  | 0.010 | 0 | 0 | yes | yes |
| capacitance | fixed | 64 |  | 0.198 |  | | 0 | 0 | no |  |
| capacitance | capped | 64 |  | 0.066 |  | | 0 | 0 | yes | yes |
| capacitance | capped2 | 64 |  | 0.026 |  | | 0 | 0 | yes |  |
| capacitance | capped1 | 64 |  | 0.016 |  | | 0 | 0 | yes |  |
| charge | fixed | 64 |  | 0.008 |  | | 0 | 0 | yes |  |
| charge | capped | 64 |  | 0.021 |  | | 0 | 0 | yes | yes |
| charge | capped2 | 64 |  | 0.004 |  | | 0 | 0 | yes |  |
| charge | capped1 | 64 |  | 0.006 |  | | 0 | 0 | yes |  |
| state | fixed | 104 |  |  | 0.047 | | 0 | 0 | yes |  |
| state | capped | 104 |  |  | 0.194 | | 0 | 0 | no |  |
| state | capped2 | 104 |  |  | 0.025 | | 0 | 0 | yes | yes |
| state | capped1 | 104 |  |  | 0.009 | | 0 | 0 | yes |  |

## Misses of the settings used

None.

## Misses of the other settings

| template | setting | misses | first |
|---|---|---|---|
| capacitance | fixed | 38 | sg13g2_dlhq_1 D at fast_1p65V_m40C: GATE low, Q high rise 0.172% from the reference |
| constraint | capped | 77 | sg13g2_dfrbp_2 D-setup_rising/rise/switch at the largest index at fast_1p65V_m40C: trial dly2 0.151 ps from the reference |
| constraint | capped2 | 1 | sg13g2_dllrq_1 D-setup_rising/rise/switch at the largest index at fast_1p65V_m40C: trial dly 0.336 ps from the reference |
| constraint | fixed | 22 | sg13g2_dlhq_1 D-setup_falling/rise/switch at the smallest index at fast_1p65V_m40C: trial dly 0.196 ps from the reference |
| delay | capped | 6 | sg13g2_lgcp_1 CLK-GCLK at fast_1p65V_150C: rise_transition load 0.001 0.118 ps from the reference |
| delay | fixed | 47 | sg13g2_dlhq_1 D-Q at fast_1p65V_m40C: fall_transition load 0.001 0.206 ps from the reference |
| state | capped | 4 | sg13g2_dfrbp_2 CLK-Q/fall at slow_1p08V_m40C: n02_x1_net4 0.194% of the supply from the reference |

## Largest time errors

| template | setting | cell | corner | deck | value | error (ps) |
|---|---|---|---|---|---|---|
| constraint | capped | sg13g2_sdfbbp_1 | slow_1p08V_m40C | CLK-min_pulse_width/fall/switch at the largest index | trial dly2 | 2.237 |
| constraint | capped | sg13g2_dfrbp_2 | slow_1p08V_m40C | CLK-min_pulse_width/fall/switch at the largest index | trial dly | 1.497 |
| constraint | capped | sg13g2_lgcp_1 | slow_1p08V_150C | GATE-hold_rising/fall/capture at the largest index | trial dly | 1.048 |
| constraint | capped | sg13g2_sdfbbp_1 | slow_1p08V_m40C | SCE-hold_rising/rise/capture_2 at the largest index | trial dly2 | 1.033 |
| constraint | capped | sg13g2_sdfbbp_1 | slow_1p08V_m40C | SCD-hold_rising/fall/capture at the largest index | trial dly2 | 0.830 |
| constraint | capped | sg13g2_sdfbbp_1 | slow_1p08V_m40C | SCE-hold_rising/fall/capture_2 at the largest index | trial dly2 | 0.804 |
| constraint | fixed | sg13g2_dfrbp_2 | slow_1p08V_150C | CLK-min_pulse_width/fall/switch at the largest index | trial dly | 0.774 |
| constraint | capped | sg13g2_sdfbbp_1 | slow_1p08V_150C | SCE-hold_rising/rise/capture_2 at the largest index | trial dly2 | 0.677 |
| constraint | capped | sg13g2_sdfbbp_1 | slow_1p08V_m40C | D-hold_rising/fall/capture at the largest index | trial dly2 | 0.675 |
| constraint | capped | sg13g2_sdfbbp_1 | slow_1p08V_m40C | SCD-hold_rising/rise/capture at the largest index | trial dly2 | 0.626 |
