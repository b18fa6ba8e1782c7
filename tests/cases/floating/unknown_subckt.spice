.subckt top a b
x1 a b nowhere
.ends top
