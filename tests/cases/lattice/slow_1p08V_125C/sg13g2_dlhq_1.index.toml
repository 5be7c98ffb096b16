# Generated file: written by emberlib (python -m emberlib characterise --cell sg13g2_dlhq_1 --corner slow_1p08V_125C --refine production --from-index, rendered again by python -m emberlib render --cell sg13g2_dlhq_1 --corner slow_1p08V_125C). Do not edit; refine again instead.
# The refined index of every table of sg13g2_dlhq_1 at slow_1p08V_125C. Each keeps the kit's index points and adds
# those its check points needed; every later build simulates exactly these points.
cell = "sg13g2_dlhq_1"
corner = "slow_1p08V_125C"
checks = "production"

[method]
checks = "production"
delay_lines = "ends"
delay_centres = false
constraint_lines = "all"
constraint_centres = false
delay_half_percent = 2.5
delay_half_ps = 1.0
constraint_half_ps = 2.5
max_rounds = 4
digits = 5

[arc."D-Q"]
status = "refined"
index_1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
index_2 = [0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
added_1 = []
added_2 = [0.0085187]
start = "committed"
rounds = 0
check_points = 26
placed = 0
decks = 33
largest_left = { table = "1/rise_transition", at = [2.5074, 0.003839], error_ps = -0.7861226605663172, share = 0.7714194066750899 }

[arc."GATE-Q"]
status = "refined"
index_1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
index_2 = [0.001, 0.0085187, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
added_1 = []
added_2 = [0.0085187]
start = "committed"
rounds = 0
check_points = 26
placed = 0
decks = 33
largest_left = { table = "1/rise_transition", at = [2.5074, 0.003839], error_ps = -0.8152367252317536, share = 0.7758026752488543 }

[constraint."D-hold_falling"]
status = "refined"
index_1 = [0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074]
index_2 = [0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074]
added_1 = [0.18274, 0.32837, 0.84862, 1.8324]
added_2 = [0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324]
start = "committed"
rounds = 0
check_points = 142
placed = 142
decks = 2188

[constraint."D-setup_falling"]
status = "refined"
index_1 = [0.0186, 0.18274, 0.32837, 0.51636, 0.84862, 1.263, 1.8324, 2.5074]
index_2 = [0.0186, 0.079485, 0.18274, 0.32837, 0.51636, 0.67223, 0.84862, 1.263, 1.8324, 2.5074]
added_1 = [0.18274, 0.32837, 0.84862, 1.8324]
added_2 = [0.079485, 0.18274, 0.32837, 0.67223, 0.84862, 1.8324]
start = "committed"
rounds = 0
check_points = 142
placed = 142
decks = 2060

[constraint."GATE-min_pulse_width"]
status = "refined"
index_1 = [0.0186, 0.043746, 0.079485, 0.18274, 0.25026, 0.32837, 0.41707, 0.51636, 0.67223, 0.84862, 1.0455, 1.263, 1.5345, 1.8324, 2.1567, 2.5074]
added_1 = [0.043746, 0.079485, 0.18274, 0.25026, 0.32837, 0.41707, 0.67223, 0.84862, 1.0455, 1.5345, 1.8324, 2.1567]
start = "committed"
rounds = 1
check_points = 15
placed = 15
decks = 228
