.include other.spice
.subckt top a b
r1 a b 1k
.ends top
