v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {fill=false}
T {@symname} -60 -94 0 0 0.25 0.25 {}
T {@name} -60 74 0 0 0.2 0.2 {}
L 4 80 -50 120 -50 {}
T {v1} 75 -56 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=v1 dir=inout}
L 4 80 -30 120 -30 {}
T {vctrl} 75 -36 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vctrl dir=inout}
L 4 -120 -10 -80 -10 {}
T {pre0} -75 -16 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=pre0 dir=in}
L 4 -120 10 -80 10 {}
T {pre1} -75 4 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pre1 dir=in}
L 4 80 30 120 30 {}
T {vdda} 75 24 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=vdda dir=inout}
L 4 80 50 120 50 {}
T {vssa} 75 44 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=vssa dir=inout}
