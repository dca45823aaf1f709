[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 110

[[spec]]
name = "upper"
figure = "vco.delay_ps"
max = 10
unit = "ps"

[[spec]]
name = "lower"
figure = "vco.gain_db"
min = 20
unit = "dB"

[[spec]]
name = "reach"
figure = "vco.reach_ps"
max = 5
unit = "ps"
stretch = true

[[spec]]
name = "absent"
figure = "vco.absent_ps"
max = 3
unit = "ps"

[[spec]]
name = "cases"
figure = "logic.cases"
min = 8
corners = ["tt"]
