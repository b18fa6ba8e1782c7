# test input: includes the limits above and adds a row of its own
include = "tests/cases/results/limits.toml"
[[spec]]
name = "settle"
figure = "loop.settle_ns"
max = 4000
unit = "ns"
