include = "wireload_limits.toml"

[[bench]]
name = "vco"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "the logic has no corner"
