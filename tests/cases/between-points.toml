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

# the clock gate's enable setup of the review's H3 (design review R59), at grid points of the committed refined
# index: written value against a second bisection whose reference is the trial itself with GATE rising 3.5 ns before
# CLK, in the settled history (outputs at 1 fF, push-out 10%)
[[point]]
cell = "sg13g2_lgcp_1"
corner = "slow_1p08V_125C"
table = "GATE-setup_rising"
edge = "rise"
at = [1.263, 0.84862]
review = [360.0, 366.6]

[[point]]
cell = "sg13g2_lgcp_1"
corner = "slow_1p08V_125C"
table = "GATE-setup_rising"
edge = "rise"
at = [1.263, 1.263]
review = [360.5, 367.7]

[[point]]
cell = "sg13g2_lgcp_1"
corner = "slow_1p08V_125C"
table = "GATE-setup_rising"
edge = "rise"
at = [1.8324, 0.84862]
review = [440.5, 445.7]

[[point]]
cell = "sg13g2_lgcp_1"
corner = "slow_1p08V_125C"
table = "GATE-setup_rising"
edge = "rise"
at = [1.8324, 1.263]
review = [440.0, 446.0]

# the point of design review H2 between grid points, where the two-history tables still read 457.7 ps
[[point]]
cell = "sg13g2_lgcp_1"
corner = "slow_1p08V_125C"
table = "GATE-setup_rising"
edge = "rise"
at = [1.9709, 1.3969]
review = [457.7, 464.0]
