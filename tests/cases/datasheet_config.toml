include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["tgate", "dac_switch"]

[[bench]]
name = "openloop"
deck = "benches/openloop.sp"

[[spec]]
name = "spread"
figure = "bias.bias_ratio"
min = 0.85
max = 1.15
at = {temp = [-40, 85], vdd = 1.2}
about = "Bias unit against typical"

[[cell]]
name = "driver_core"
layout = "build/layout/driver_core.gds"
