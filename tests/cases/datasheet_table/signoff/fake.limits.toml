kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "gain"
figure = "open.gain_db"
min = 75
unit = "dB"
about = "Gain"
at = {vref = [0.25, 0.35]}

[[spec]]
name = "offset"
figure = "open.offset_mv"
min = -1
max = 1
unit = "mV"
about = "Offset, every mismatch sample"
samples = 3

[[spec]]
name = "current"
figure = "current.idle_ua"
max = 600
unit = "uA"
about = "Supply current"
corners = ["typical"]
reason = "set at the typical corner"

[[spec]]
name = "model_bandwidth"
figure = "model.ugb_error_pct"
min = -15
max = 15
unit = "%"
about = "Model bandwidth against the transistors"
corners = ["typical"]
reason = "set at the typical corner"
