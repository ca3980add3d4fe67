# Two crossings, one row met, one missed, one without a figure and one at a single crossing
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "hot"
process = "ff"
vdd = 1.32
temp = 85

[[bench]]
name = "ac"
deck = "ac.sp"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "DC gain"

[[spec]]
name = "offset"
figure = "ac.offset_mv"
max = 4
unit = "mV"
about = "offset, mismatch"
samples = 8

[[bench]]
name = "kick"
deck = "kick.sp"

[[spec]]
name = "kick"
figure = "kick.kick_mv"
max = 1
unit = "mV"
about = "kick"

[[bench]]
name = "convert"
command = "python3 convert.py zero"

[[spec]]
name = "startup"
figure = "convert.ratio"
min = 0.9
max = 1.1
about = "ratio"
corners = ["hot"]
reason = "one conversion"
