# test input: two rows with a max and a min
kind = "models"
[[spec]]
name = "spur"
figure = "pfdcp.ref_spur_dbc"
max = -42
unit = "dBc"
[[spec]]
name = "range_low"
figure = "vco.fout_min_ghz"
min = 1.7
unit = "GHz"
