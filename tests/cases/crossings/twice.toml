include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
params = {vpp = 3.15}
