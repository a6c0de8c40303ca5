cell = "fc_ota"

[ga]
bits = 6
population = 40
generations = 30
stall_generations = 8
seed = 2
corners = ["tt", "ss", "ff"

[ga.targets]
gain_db = 57
gbw_mhz = 115
slew_vus = 55
