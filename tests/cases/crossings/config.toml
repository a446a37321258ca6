# Two crossings and three rows for the crossings report's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "a_cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "b_hot"
process = "ff"
vdd = 1.08
temp = 85

[[spec]]
name = "noise"
figure = "noise.vn_out_uv"
max = 100
unit = "uVrms"

[[spec]]
name = "phase_margin"
figure = "stab.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "startup"
figure = "startup.t_start_us"
max = 40
at = {tramp = 1e-6}
unit = "us"

[[spec]]
name = "offset_residual"
figure = "cal.offset_residual_mv"
max = 1.0
samples = 30
corners = ["a_cold"]
unit = "mV"
