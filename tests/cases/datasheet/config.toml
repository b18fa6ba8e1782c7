# test input: the locked rows above, rows carrying the power and flow figures, a drawn cell
include = "tests/cases/datasheet/limits.toml"
name = "rudnel"

[library]
cells = ["rx", "cp", "bias", "vco"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "cp"
layout = "build/layout/cp.gds"

[[cell]]
name = "bias"
layout = "build/layout/bias.gds"

[[bench]]
name = "vco"
command = "true"
cell = ["vco", "bias"]

[[bench]]
name = "loop"
command = "true"
cell = ["rx", "cp", "bias", "vco"]

[[bench]]
name = "model"
command = "true"
cell = ["rx", "cp", "bias", "vco"]

[[spec]]
name = "hold_hot"
figure = "fcnt.hold_errors"
max = 0
at = {temp = [125]}
about = "counter bits that move while held"

[[spec]]
name = "power_rx"
figure = "loop.power_rx_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_dtc"
figure = "loop.power_dtc_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_pfd"
figure = "loop.power_pfd_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_bbpd"
figure = "loop.power_bbpd_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_bias"
figure = "loop.power_bias_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_cp"
figure = "loop.power_cp_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_lf"
figure = "loop.power_lf_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_vco"
figure = "loop.power_vco_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_div2"
figure = "loop.power_div2_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_mmd"
figure = "loop.power_mmd_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_obuf"
figure = "loop.power_obuf_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_fcnt"
figure = "loop.power_fcnt_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_supply"
figure = "loop.supply_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "power_logic"
figure = "loop.logic_mw"
max = 32
corners = ["tt"]
reason = "power is given at the typical corner"

[[spec]]
name = "flow_cells"
figure = "flow.cells"
max = 20000
corners = ["tt"]
reason = "the flow runs once"

[[spec]]
name = "flow_area"
figure = "flow.area_um2"
max = 200000
unit = "um2"
corners = ["tt"]
reason = "the flow runs once"
