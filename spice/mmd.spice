* Multi-modulus divider, ck2 / 14 (mod low) or / 15 (mod high)
* Three 2/3 cells, p2 = p1 = 1, p0 = mod. mod is read at the ck2 rising edge that raises div
* and sets the ratio of the cycle that this div edge starts; change it after a div rising edge.
* The first cell's modout reaches div through two output buffers (the obuf cell, non-inverting
* as a pair): div then rises as sharply as refd at the PFD. With the cell's own output (70 ps
* from 20 to 80 %, against refd's 40 ps) the PFD's flops saw div late by the difference in
* their input delays, and the loop settled about 25 ps off.
.subckt mmd ck2 mod div vdda vssa
x0 ck2 m1 mod f0 divi vdda vssa mmd_cell
x1 f0 m2 vdda f1 m1 vdda vssa mmd_cell
* last cell: modin tied high, so it reads its own p every cycle
x2 f1 vdda vdda f2 m2 vdda vssa mmd_cell
xbuf1 divi divb vdda vssa obuf
xbuf2 divb div vdda vssa obuf
.ends mmd
