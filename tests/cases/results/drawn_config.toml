# test input: the drawn blocks' row
kind = "analog"
[[spec]]
name = "mis_drawn"
figure = "cp.mismatch_pct"
max = 3
unit = "%"
