kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "offset_trimmed"
figure = "offset.trimmed_mv"
min = -10
max = 10
unit = "mV"
about = "offset after trim, extracted front end (transistors)"
samples = 2
corners = ["tt", "ff_cold"]
