# test input: corners and locked rows, a max and a min row each met and missed
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "range_low"
figure = "vco.fout_min_ghz"
max = 1.755
unit = "GHz"
about = "lowest output frequency of any band"

[[spec]]
name = "range_high"
figure = "vco.fout_max_ghz"
min = 1.845
unit = "GHz"
about = "highest output frequency of any band"

[[spec]]
name = "dtc_range"
figure = "dtc.range_ps"
min = 600
unit = "ps"
about = "delay at code 127 less delay at code 0"

[[spec]]
name = "cp_mismatch"
figure = "cp.mismatch_pct"
max = 3
unit = "%"
samples = 2
about = "worst |Iup - Idn| / mean(Iup, Idn)"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.4
max = 2.6
unit = "MHz"
about = "open-loop unity-gain frequency"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.5
unit = "ps rms"
about = "integrated random jitter, estimate"

[[spec]]
name = "frac_spur"
figure = "model.frac_spur_dbc"
max = -45
unit = "dBc"
stretch = true
about = "largest fractional spur"

[[spec]]
name = "model_agreement"
figure = "loop.model_dev_pct"
max = 20
unit = "%"
about = "model against transistors on a phase step"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 32
unit = "mW"
corners = ["tt"]
reason = "the specification gives power at the typical corner"
about = "all supplies plus the logic"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow runs once"
about = "violations after detailed routing"
