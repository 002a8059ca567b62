# Sizer test case: one_corner.toml with a row that has no name.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 60

[[spec]]
figure = "loop.gbw_mhz"
min = 20

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60

[[spec]]
name = "input_noise"
figure = "noise.en_1mhz_nv"
max = 25

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 150

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -6
max = 6

[[spec]]
name = "slew"
figure = "step.slew_vus"
min = 10
stretch = true
