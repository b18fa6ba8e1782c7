v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vctrl dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=band0 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=band1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=band3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vssa dir=inout}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 60 -80 60 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
T {vctrl} -75 -107 0 0 0.15 0.15 {}
T {band0} -75 -67 0 0 0.15 0.15 {}
T {band1} -75 -47 0 0 0.15 0.15 {}
T {band2} -75 -27 0 0 0.15 0.15 {}
T {band3} -75 -7 0 0 0.15 0.15 {}
T {vbp} -75 53 0 0 0.15 0.15 {}
T {outp} 40 -47 0 0 0.15 0.15 {}
T {outn} 40 33 0 0 0.15 0.15 {}
T {vdda} 5 -115 0 0 0.15 0.15 {}
T {vssa} 5 100 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} -30 5 0 0 0.2 0.2 {}
