# test input: includes the limits above and adds a row of its own
include = "tests/cases/results/limits.toml"
[[spec]]
name = "settle"
figure = "loop.settle_ns"
max = 4000
unit = "ns"
# a drawn cell, held by the pfdcp bench (a deck) but not by the vco bench (a command bench)
[[cell]]
name = "cp"
layout = "build/layout/cp.gds"
[[bench]]
name = "pfdcp"
deck = "tests/cases/results/deck.sp"
[[bench]]
name = "vco"
command = "true"
cell = ["vco", "bias"]
