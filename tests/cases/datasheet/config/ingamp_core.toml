include = "signoff/ingamp_core.limits.toml"

[vars]
merged = "build/extracted/ingamp_core_merged.spice"
