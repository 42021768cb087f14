include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "fs_cold_restore"
process = "fs"
vdd = 1.98
temp = 0
params = {vpp = 3.15}

[[corner]]
name = "no_vpp"
process = "ff"
vdd = 1.62
temp = 70
