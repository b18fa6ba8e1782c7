v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 100 -60 100 -60 -10 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=in}
T {in} -55 4 0 0 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=out dir=out}
T {out} 55 24 0 1 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vdda dir=inout}
T {vdda} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vssa dir=inout}
T {vssa} -55 64 0 0 0.15 0.15 {}
