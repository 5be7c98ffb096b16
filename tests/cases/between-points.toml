# Constraint points between grid points where the tables on the kit's index missed, with the figures of the
# review that found them (written table and a second bisection, ps). at = [constrained pin slew, related pin
# slew] in ns. make check adds them to the own constraint check of their cell and corner.

[[point]]
cell = "sg13g2_dlhq_1"
corner = "slow_1p08V_125C"
table = "D-setup_falling"
edge = "fall"
at = [1.7028, 0.2927]
review = [263.6, 250.1]

[[point]]
cell = "sg13g2_dlhq_1"
corner = "slow_1p08V_125C"
table = "D-setup_falling"
edge = "rise"
at = [2.1607, 0.1152]
review = [502.9, 491.5]

[[point]]
cell = "sg13g2_dlhq_1"
corner = "slow_1p08V_125C"
table = "D-hold_falling"
edge = "rise"
at = [0.0849, 2.3158]
review = [-66.7, -74.7]

# the flop hold of design review M3: -242 ps from the table on the kit's index, -228 ps from a search
[[point]]
cell = "sg13g2_dfrbp_2"
corner = "slow_1p08V_125C"
table = "D-hold_rising"
edge = "rise"
at = [0.70, 0.081]
review = [-242.0, -228.0]

# the capture-rule hold of design review H1 (our R48), where the DC start threw away the charge of the floating
# master node net9: written -170.3 ps and -310.4 ps against a second bisection, set by a transient, of -156.0 ps and
# -300.3 ps (Q and Q_N at 1 fF)
[[point]]
cell = "sg13g2_dfrbp_2"
corner = "slow_1p08V_125C"
table = "D-hold_rising"
edge = "rise"
at = [0.4219, 0.0669]
review = [-170.3, -156.0]

[[point]]
cell = "sg13g2_dfrbp_2"
corner = "slow_1p08V_125C"
table = "D-hold_rising"
edge = "rise"
at = [1.3731, 0.9991]
review = [-310.4, -300.3]
