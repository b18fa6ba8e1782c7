* every node has a DC path: the child is defined before its use, and ground is 0
.subckt inner p q
l1 p mid 1n
v1 mid q 0
.ends inner
.subckt top a vss
xc1 a node inner
d1 node vss diode
e1 out vss a vss 2
c1 out vss 1f
.ends top
i1 0 top_node 1u
r1 top_node 0 1meg
