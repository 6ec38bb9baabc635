kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "spacing"
figure = "bench.spacing_ps"
max = 10
unit = "ps"
samples = 3

[[spec]]
name = "power"
figure = "bench.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "noise_stretch"
figure = "bench.noise_ps"
max = 8
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "settle"
figure = "bench.settle_us"
max = 30
unit = "us"

[[spec]]
name = "window"
figure = "bench.window_mhz"
min = 1.5
max = 2.5
unit = "MHz"
