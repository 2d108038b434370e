include = "signoff/vtc.limits.toml"
name = "measure_check"

[[cell]]
name = "vtc_core"
layout = ""
schematic = "build/vtc_core/vtc_core.spice"

[[bench]]
name = "core_ramp"
deck = "benches/core_ramp.sp"
