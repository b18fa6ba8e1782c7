v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {fill=false}
T {@symname} -60 -124 0 0 0.25 0.25 {}
T {@name} -60 104 0 0 0.2 0.2 {}
L 4 -120 -80 -80 -80 {}
T {ref} -75 -86 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ref dir=in}
L 4 -120 -60 -80 -60 {}
T {div} -75 -66 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=div dir=in}
L 4 -120 -40 -80 -40 {}
T {en} -75 -46 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
L 4 80 -20 120 -20 {}
T {up} 75 -26 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=up dir=out}
L 4 80 0 120 0 {}
T {upb} 75 -6 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=upb dir=out}
L 4 80 20 120 20 {}
T {dn} 75 14 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=dn dir=out}
L 4 80 40 120 40 {}
T {dnb} 75 34 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=dnb dir=out}
L 4 80 60 120 60 {}
T {vdda} 75 54 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=vdda dir=inout}
L 4 80 80 120 80 {}
T {vssa} 75 74 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=vssa dir=inout}
