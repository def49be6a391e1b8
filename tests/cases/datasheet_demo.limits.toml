# Demo limits for the datasheet tables

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "win16_eff"
figure = "win.eff_pct"
min = 85
unit = "%"
about = "Window efficiency"

[[spec]]
name = "dpwm_dnl"
figure = "dnl.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 2
corners = ["tt", "ss_hot"]
about = "DNL with mismatch"

[[spec]]
name = "crossover"
figure = "crossover.pin_mw"
min = 1.0
max = 1.5
unit = "mW"
about = "Crossover power"

[[spec]]
name = "pd_current"
figure = "pdcurrent.i_ua"
max = 2
unit = "uA"
corners = ["ss_hot"]
reason = "demo"
about = "Power-down current"

[[spec]]
name = "full16_eff_stretch"
figure = "model.full16_eff_pct"
min = 90
unit = "%"
corners = ["tt"]
stretch = true
reason = "demo"
about = "Model, stretch"
