v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 185 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 4 -100 0 -80 0 {}
T {up} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
L 4 -100 20 -80 20 {}
T {upb} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
L 4 -100 40 -80 40 {}
T {dn} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
L 4 -100 60 -80 60 {}
T {dnb} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=iref dir=in}
L 4 -100 80 -80 80 {}
T {iref} -75 74 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=out dir=out}
L 4 80 100 100 100 {}
T {out} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vdda dir=inout}
L 4 80 120 100 120 {}
T {vdda} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vssa dir=inout}
L 4 80 140 100 140 {}
T {vssa} 75 134 0 1 0.15 0.15 {}
