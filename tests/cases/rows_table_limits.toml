kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 4
unit = "MHz"
about = "Least loop bandwidth"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 4
unit = "ps"
about = "Random jitter"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 3
unit = "us"
stretch = true
about = "Lock from cold start"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
about = "Power at 4.0 GHz"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ps"
min = 0
unit = "ps"
corners = ["tt"]
about = "Worst setup slack"
