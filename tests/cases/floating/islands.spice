* floating nodes of known names: body (capacitors and a 1e15 ohm tie), gate and gate2 (MOS
* gates and a capacitor), hidden (inside the child); every other node reaches a port
.subckt top a b vdd vss
* a string of kit resistors: its inner node conducts
xr1 a mid vss rppd w=1u l=10u
xr2 mid b vss rppd w=1u l=10u
* the body of a bar: capacitors and a high tie only
c1 body mid 1f
c2 body vss 2f
rtie body 0 1e15
* a node tied just within gmin conducts
rlow low 0 1e12
c3 low vss 1f
* a node behind a MOS channel conducts, one on gates alone does not
xm1 drain gate vss vss sg13_lv_nmos w=1u l=0.13u
xm2 vdd drain vss vss sg13_lv_nmos w=1u l=0.13u
xm3 vdd gate2 vss vss sg13_lv_pmos w=1u l=0.13u
c4 gate2 vss 1f
* the child joins its two ports, so far reaches a
xc1 a far inner
.ends top
.subckt inner p q
r1 p q 1k
c1 hidden p 1f
.ends inner
