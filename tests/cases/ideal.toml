include = "signoff/polder_watch.limits.toml"

[library]
cells = ["divider", "bias", "preamp_stage1", "preamp_stage2", "preamp_stage3", "preamp_stage4", "comparator", "output_driver", "watch"]
schematic = "tests/cases/ideal/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "threshold_fast"
deck = "benches/threshold_fast.sp"

[[bench]]
name = "threshold_micro"
deck = "benches/threshold_micro.sp"

[[bench]]
name = "response_fast"
deck = "benches/response_fast.sp"

[[bench]]
name = "response_micro"
deck = "benches/response_micro.sp"

[[bench]]
name = "idle_current"
deck = "benches/idle_current.sp"

[[bench]]
name = "ripple"
deck = "benches/ripple.sp"
# Both lie far below their limits on a sound detector.
as_printed = ["threshold_shift_mv", "reset_peak_v"]

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "mode_toggle"
deck = "benches/mode_toggle.sp"
as_printed = ["reset_peak_v"]

[[bench]]
name = "power_up"
deck = "benches/power_up.sp"

[[bench]]
name = "rising_release"
deck = "benches/rising_release.sp"

[[bench]]
name = "dip_hold"
deck = "benches/dip_hold.sp"

[[bench]]
name = "ref_lost"
deck = "benches/ref_lost.sp"

[[bench]]
name = "ref_watch_level"
deck = "benches/ref_watch_level.sp"

[[bench]]
name = "ref_watch_level_micro"
deck = "benches/ref_watch_level_micro.sp"

[[bench]]
name = "ref_late"
deck = "benches/ref_late.sp"

[[bench]]
name = "ref_drop"
deck = "benches/ref_drop.sp"
