# expect: ok
# Far from specs/tsd.toml in every input: cool codes, a narrow width, a small I_HYST given off the check temperatures, and the 4.5 to 5.5 V supply
kit = "sky130"
limits = "limits/supply_45_55.limits.toml"

[trip]
# Trip temperatures for CODE 00, 01 and 10; code 11 repeats the last
codes = ["100 C", "110 C", "125 C"]
hysteresis = "10 C"

[supply]
min = "4.5 V"
max = "5.5 V"

[bias]
# PTAT current drawn by the bandgap, given at one temperature
ib = "0.8 uA"
ib_at = "125 C"

[peak]
ihyst = "0.5 uA"

[ladder]
# Bandgap voltage at the ladder top, and the current it draws
vbg = "1.2678 V"
current = "0.3 uA"

# Corners, equal to those in limits/supply_45_55.limits.toml
[[corner]]
name = "tt"
process = "tt"
vdd = "5 V"
temp = "27 C"

[[corner]]
name = "ss"
process = "ss"
vdd = "4.5 V"
temp = "190 C"
res = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = "5.5 V"
temp = "-40 C"
res = "low"
