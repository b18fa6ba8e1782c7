v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
T {rx} -30 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 45 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vdda dir=inout}
L 4 80 20 100 20 {}
T {vdda} 45 14 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vssa dir=inout}
L 4 80 40 100 40 {}
T {vssa} 45 34 0 0 0.15 0.15 {}
