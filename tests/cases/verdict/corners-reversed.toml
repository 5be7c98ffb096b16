# The corners of corners.toml in the opposite order, hottest first.

[[corner]]
name = "typ_1p20V_150C"
process = "tt"
mos = "mos_tt"
res = "res_typ"
cap = "cap_typ"
vdd = 1.20
temp = 150
header = "typ_1p20V_25C"
role = "new, extrapolated"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
mos = "mos_tt"
res = "res_typ"
cap = "cap_typ"
vdd = 1.20
temp = 25
header = "typ_1p20V_25C"
role = "shipped"

[[corner]]
name = "slow_1p08V_150C"
process = "ss"
mos = "mos_ss"
res = "res_wcs"
cap = "cap_wcs"
vdd = 1.08
temp = 150
header = "slow_1p08V_125C"
role = "new, extrapolated"

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
mos = "mos_ss"
res = "res_wcs"
cap = "cap_wcs"
vdd = 1.08
temp = 125
header = "slow_1p08V_125C"
role = "shipped, low-supply edge"

[[corner]]
name = "slow_1p08V_m40C"
process = "ss"
mos = "mos_ss"
res = "res_wcs"
cap = "cap_wcs"
vdd = 1.08
temp = -40
header = "slow_1p08V_125C"
role = "new, low-supply edge"
