v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
T {@symname} -60 -84 0 0 0.25 0.25 {}
T {@name} -60 64 0 0 0.2 0.2 {}
L 4 -120 -40 -80 -40 {}
T {d} -75 -46 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=d dir=in}
L 4 -120 -20 -80 -20 {}
T {ck} -75 -26 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ck dir=in}
L 4 80 0 120 0 {}
T {late} 75 -6 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=late dir=out}
L 4 80 20 120 20 {}
T {vdda} 75 14 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vdda dir=inout}
L 4 80 40 120 40 {}
T {vssa} 75 34 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vssa dir=inout}
