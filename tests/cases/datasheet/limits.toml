kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "vco_low"
figure = "ring.f_low_mhz"
max = 850
unit = "MHz"
about = "lowest oscillator frequency"

[[spec]]
name = "quadrature"
figure = "quadrature.error_deg"
max = 5
unit = "deg"
samples = 20
statistic = "3sigma"
about = "largest departure of adjacent output phases from 90 degrees"

[[spec]]
name = "pulse_enable"
figure = "enable.min_pulse_pct"
min = 40
unit = "%"
about = "shortest output high or low time while the output is enabled"

[[spec]]
name = "pulse_ratio_step"
figure = "ratio_step.min_pulse_pct"
min = 40
unit = "%"
about = "shortest output high or low time through a 1% step"

[[spec]]
name = "pulse_ref_loss"
figure = "ref_loss.min_pulse_pct"
min = 40
unit = "%"
about = "shortest output high or low time through reference loss"

[[spec]]
name = "pulse_closing"
figure = "closing.min_pulse_pct"
min = 40
unit = "%"
about = "shortest output high or low time from lock into band search"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 15
unit = "ps"
corners = ["ss"]
about = "integrated jitter"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 12
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 70
unit = "mW"
corners = ["tt"]
about = "supply power in lock"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 70
unit = "mW"
corners = ["tt"]

[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 100
unit = "ps"
about = "lock error at every corner"
