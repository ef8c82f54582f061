# Corners without an area row, which the reader refuses
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 4.5
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.5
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
