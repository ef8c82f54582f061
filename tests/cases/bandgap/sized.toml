# Sizing case for the bandgap bench tests: a copy of build/size/tsd.toml as puktrip size specs/tsd.toml wrote it
spec_path = "specs/tsd.toml"
spec_hash = "8cadcf19e40844eb"
reference_ohm = 126106.2
r1_ohm = 41263040.0
r3_ohm = 110484.93366666666
ihyst_a = 0.000001246547618762715
unit_ohm = 5738.817083333334
r4_ohm = 34257.51633333334
total_ohm = 2197791.5567500005
dh_c = [14.346056711476535, 14.975408801098581, 15.634418741747538]

[peak]
p_w_nm = 5000
p_l_nm = 1000
m2_units = 4
m3_units = 20
mc2_units = 4
mc3_units = 8
pb_w_nm = 500
pb_l_nm = 2500
mcb_units = 1
n_w_nm = 2000
n_l_nm = 4000
nb_units = 3
nin_units = 2
ncb_units = 1
sw_w_nm = 2000
sw_l_nm = 1000
r1_width = "W035"
r1_l_nm = 40000
r1_units = 140
r3_l_nm = 17540
r3_units = 2

[sensor]
pnp = "W068"
pnp_count = 1
unit_w_nm = 2000
unit_l_nm = 2500
stack = 4
parallel = 3
cascode_w_nm = 5000
cascode_l_nm = 1000
cascodes = 6

[ladder]
unit_l_nm = 1850
units = 377
taps = [137, 132, 127]
r4_l_nm = 5460
r4_units = 2

[bandgap]
vbg_v = 1.3166297342500002
vbg_codes_v = [1.31633053875, 1.3166297342500002, 1.3163908655]
ib_a = 0.0000009998322085642668

[bandgap.sizing]
pnp = "W340"
q1_units = 1
ratio = 24
res_width = "W141"
res_l_nm = 21050
r1_units = 62
r2_units = 8
p_w_nm = 2000
p_l_nm = 2500
p_stack = 8
core_stacks = 4
tail_stacks = 2
ib_stacks = 1
bias_stack = 16
sc_w_nm = 2000
sc_l_nm = 1000
sc_per_stack = 2
in_w_nm = 10000
in_l_nm = 2500
inputs = 36
n_w_nm = 2000
n_l_nm = 4000
n_stack = 32
diode_stacks = 2
mirror_stacks = 1
pm_stack = 24
cap_w_nm = 10000
cap_l_nm = 10000
core_caps = 3
sf_w_nm = 10000
sf_l_nm = 1000
followers = 2
sink_w_nm = 2000
sink_l_nm = 8000
sink_ref = 1
sink_out = 4
nb_w_nm = 500
nb_l_nm = 16000
nb_stack = 2
leak_width = "W035"
leak_l_nm = 150000
leak_units = 40
release_w_nm = 2000
release_l_nm = 4000
start_w_nm = 2000
start_l_nm = 1000
buf_w_nm = 10000
buf_l_nm = 2000
buf_inputs = 12
buf_load_stack = 12
buf_caps = 3
