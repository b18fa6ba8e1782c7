v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
T {dtc_cell} -30 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 45 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code0 dir=in}
L 4 -100 20 -80 20 {}
T {code0} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code1 dir=in}
L 4 -100 40 -80 40 {}
T {code1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code2 dir=in}
L 4 -100 60 -80 60 {}
T {code2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code3 dir=in}
L 4 -100 80 -80 80 {}
T {code3} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code4 dir=in}
L 4 -100 100 -80 100 {}
T {code4} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code5 dir=in}
L 4 -100 120 -80 120 {}
T {code5} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=code6 dir=in}
L 4 -100 140 -80 140 {}
T {code6} -75 134 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vdda dir=inout}
L 4 80 20 100 20 {}
T {vdda} 45 14 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vssa dir=inout}
L 4 80 40 100 40 {}
T {vssa} 45 34 0 0 0.15 0.15 {}
