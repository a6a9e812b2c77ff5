kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vccd = 1.8 }

[[spec]]
name = "follower_stability"
figure = "stability.zout_peak_db"
max = 3
unit = "dB"
about = "Peaking of the common node's output impedance above its low-frequency value"

[[spec]]
name = "comparator_window"
figure = "window.window_margin_mv"
min = 100
unit = "mV"
about = "Preamp output level inside the comparator's input window, least margin to either edge"
at = { vcm = [-2, 7] }

[[spec]]
name = "window_stretch"
figure = "window.window_margin_mv"
min = 300
unit = "mV"
about = "Window margin, stretch"
stretch = true
