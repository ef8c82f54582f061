# expect: ok
# Bias current just above the 0.5138 uA at which R1 fills its area share
kit = "sky130"

[trip]
# Trip temperatures for CODE 00, 01 and 10; code 11 repeats the last
codes = ["165 C", "175 C", "185 C"]
hysteresis = "15 C"

[supply]
min = "3.5 V"
max = "5.5 V"

[bias]
# PTAT current drawn by the bandgap, given at one temperature
ib = "0.52 uA"
ib_at = "175 C"

[peak]
ihyst = "1.25 uA"

[ladder]
# Bandgap voltage at the ladder top, and the current it draws
vbg = "1.337 V"
current = "0.6 uA"

# Corners, equal to the locked ones in signoff/tsd.limits.toml
[[corner]]
name = "tt"
process = "tt"
vdd = "4.5 V"
temp = "27 C"

[[corner]]
name = "ss"
process = "ss"
vdd = "3.5 V"
temp = "190 C"
res = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = "5.5 V"
temp = "-40 C"
res = "low"
