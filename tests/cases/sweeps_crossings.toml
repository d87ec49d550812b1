# Crossings for the sweep page tests

include = "tests/cases/sweeps_rows.toml"

[[corner]]
name = "sf_low_hot"
process = "sf"
vdd = 0.72
temp = 85

[[corner]]
name = "slow_bcs_passives"
process = "ss"
vdd = 0.72
temp = 0
res = "bcs"
cap = "bcs"
