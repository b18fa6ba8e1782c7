* Multi-modulus divider, ck2 / 14 (mod low) or / 15 (mod high)
* Three 2/3 cells, p2 = p1 = 1, p0 = mod. mod is read at the ck2 rising edge that raises div
* and sets the ratio of the cycle that this div edge starts; change it after a div rising edge.
.subckt mmd ck2 mod div vdda vssa
x0 ck2 m1 mod f0 div vdda vssa mmd_cell
x1 f0 m2 vdda f1 m1 vdda vssa mmd_cell
* last cell: modin tied high, so it reads its own p every cycle
x2 f1 vdda vdda f2 m2 vdda vssa mmd_cell
.ends mmd
