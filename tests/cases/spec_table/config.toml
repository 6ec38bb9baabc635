include = "limits.toml"

[[spec]]
name = "startup"
figure = "pump.startup_us"
max = 2
unit = "us"
