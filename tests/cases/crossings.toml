# Passive corners crossed with the transistor corners, run by hand with signoff sim and never in CI
include = "signoff/labon.toml"
name = "labon-crossings"

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
