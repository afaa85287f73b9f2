include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "bias_phase_margin"
figure = "bias_loop.bias_pm_deg"
min = 60
unit = "deg"
about = "phase margin of the bias cell's loop, broken between AMP and NBIAS"
cell = "bias"
at = {slice_pos = [0, 6]}
