# Corners and area limit for a monitor on a 4.5 to 5.5 V supply
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 4.5
temp = 190
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 5.5
temp = -40
res = "low"
cap = "low"

# Area
[[spec]]
name = "area"
figure = "tsd_monitor.area_um2"
max = 40000
unit = "um2"
cell = "tsd_monitor"
