v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 320 -60 320 -60 -10 {}
T {@symname} -40 325 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ck2 dir=in}
T {ck2} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
T {en} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=clr dir=in}
T {clr} -55 44 0 0 0.15 0.15 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=q0 dir=out}
T {q0} 55 64 0 1 0.15 0.15 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=q1 dir=out}
T {q1} 55 84 0 1 0.15 0.15 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=q2 dir=out}
T {q2} 55 104 0 1 0.15 0.15 {}
L 4 60 130 80 130 {}
B 5 77.5 127.5 82.5 132.5 {name=q3 dir=out}
T {q3} 55 124 0 1 0.15 0.15 {}
L 4 60 150 80 150 {}
B 5 77.5 147.5 82.5 152.5 {name=q4 dir=out}
T {q4} 55 144 0 1 0.15 0.15 {}
L 4 60 170 80 170 {}
B 5 77.5 167.5 82.5 172.5 {name=q5 dir=out}
T {q5} 55 164 0 1 0.15 0.15 {}
L 4 60 190 80 190 {}
B 5 77.5 187.5 82.5 192.5 {name=q6 dir=out}
T {q6} 55 184 0 1 0.15 0.15 {}
L 4 60 210 80 210 {}
B 5 77.5 207.5 82.5 212.5 {name=q7 dir=out}
T {q7} 55 204 0 1 0.15 0.15 {}
L 4 60 230 80 230 {}
B 5 77.5 227.5 82.5 232.5 {name=q8 dir=out}
T {q8} 55 224 0 1 0.15 0.15 {}
L 4 60 250 80 250 {}
B 5 77.5 247.5 82.5 252.5 {name=q9 dir=out}
T {q9} 55 244 0 1 0.15 0.15 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=vdda dir=inout}
T {vdda} -55 264 0 0 0.15 0.15 {}
L 4 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=vssa dir=inout}
T {vssa} -55 284 0 0 0.15 0.15 {}
