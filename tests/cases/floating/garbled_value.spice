.subckt top a b
r1 a b one_kilohm
.ends top
