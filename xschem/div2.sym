v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 140 -60 140 -60 -10 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
T {inp} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
T {inn} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ib dir=inout}
T {ib} -55 44 0 0 0.15 0.15 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=ck2 dir=out}
T {ck2} 55 64 0 1 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vdda dir=inout}
T {vdda} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vssa dir=inout}
T {vssa} -55 104 0 0 0.15 0.15 {}
