kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[spec]]
name = "gain_spread"
figure = "trim.spread_db"
min = -1.0
max = 1.0
unit = "dB"
at = {vdd = [1.71, 1.89]}

[[spec]]
name = "gain_spread_mismatch"
figure = "trim.spread_db"
min = -1.0
max = 1.0
unit = "dB"
samples = 10
statistic = "3sigma"
at = {temp = [-40, 85], vdd = 1.89}
