include = "signoff/core.limits.toml"

[library]
cells = ["divider", "bias", "output_driver", "watch"]
schematic = "tests/cases/cells/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4 itl1=1000 gmin=1e-11 rshunt=1e12 noopiter"

# BENCHES
[[bench]]
name = "divider_step"
deck = "benches/divider_step.sp"

[[bench]]
name = "bias_units"
deck = "benches/bias_units.sp"

[[bench]]
name = "driver_delay"
deck = "benches/driver_delay.sp"

[[bench]]
name = "watch_level"
deck = "benches/watch_level.sp"
