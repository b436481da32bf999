kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {rscale = 1.2, cscale = 1.2, cwire = 0.15e-15}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {rscale = 0.8, cscale = 0.8, cwire = 0.15e-15}

[[spec]]
name = "speed"
figure = "ring.freq_ghz"
min = 4
unit = "GHz"

[[spec]]
name = "settle"
figure = "ring.settle_ns"
max = 10
unit = "ns"

[[spec]]
name = "lock_time"
figure = "ring.lock_us"
max = 3
unit = "us"
stretch = true

[[spec]]
name = "power"
figure = "ring.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "power is set at the typical corner"

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "cases"
figure = "logic.cases"
min = 8
corners = ["tt"]
reason = "no transistor corner bears on the logic"
