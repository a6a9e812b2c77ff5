include = ["limits.toml"]

[[corner]]
name = "ss_cold_res_low"
process = "ss"
vdd = 3.0
temp = -40
res = "low"
cap = "low"
params = { vccd = 1.62 }

[[corner]]
name = "fs_hot_3v6"
process = "fs"
vdd = 3.6
temp = 105
params = { vccd = 1.98 }

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.0
temp = -40
params = { vccd = 1.62 }
