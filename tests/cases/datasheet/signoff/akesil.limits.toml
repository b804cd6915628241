kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "prbs7"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 bit errors (transistors)"
corners = ["tt", "ss_hot"]

[[spec]]
name = "prbs7_bits"
figure = "lane.bits"
min = 254
unit = "bits"
about = "PRBS7 bits compared (transistors)"
corners = ["tt", "ss_hot"]

[[spec]]
name = "model_margin"
figure = "lane.margin_ratio"
min = 0.8
max = 1.2
about = "retiming margin, model over transistors"

[[spec]]
name = "offset_trimmed"
figure = "offset.trimmed_mv"
min = -10
max = 10
unit = "mV"
about = "offset after trim, worst of the mismatch run (transistors)"
samples = 3
corners = ["tt", "ss_hot", "ff_cold"]
