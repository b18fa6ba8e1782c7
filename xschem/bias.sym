v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 4 -80 -20 80 200 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 205 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=icp0 dir=in}
L 4 -100 20 -80 20 {}
T {icp0} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=icp1 dir=in}
L 4 -100 40 -80 40 {}
T {icp1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=icp2 dir=in}
L 4 -100 60 -80 60 {}
T {icp2} -75 54 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=iref_cp dir=out}
L 4 80 80 100 80 {}
T {iref_cp} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vbp_vco dir=out}
L 4 80 100 100 100 {}
T {vbp_vco} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ib_div2 dir=out}
L 4 80 120 100 120 {}
T {ib_div2} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vdda dir=inout}
L 4 80 140 100 140 {}
T {vdda} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=vssa dir=inout}
L 4 80 160 100 160 {}
T {vssa} 75 154 0 1 0.15 0.15 {}
