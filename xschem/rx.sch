v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -500 -160 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -500 -120 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -500 -40 0 0 {name=p5 lab=vssa}
T {junction areas: kit MOS subcircuit computes as/ad/ps/pd from w, l, ng (pre_layout=1)} -500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} -300 30 0 1 {name=l2 lab=gate}
T {300 fF, about 15x the gate, so the pad swing passes} -260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=R1 w=0.5u l=192u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l3 lab=gate}
C {devices/lab_pin.sym} -100 -170 0 1 {name=l4 lab=first}
T {100 kohm: with C1 a 30 ns droop time, long against the 4 ns half period} -60 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 200 0 0 {name=C2 m=1 value=1f}
C {devices/lab_pin.sym} -100 170 0 1 {name=l5 lab=gate}
C {devices/lab_pin.sym} -100 230 0 1 {name=l6 lab=vssa}
T {wire load estimate} -60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l7 lab=gate}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l10 lab=first}
T {biased at its own trip point through R1, sized to drive M5, M6 fast} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 60 0 0 {name=l11 lab=gate}
C {devices/lab_pin.sym} 120 30 0 1 {name=l12 lab=first}
C {devices/lab_pin.sym} 120 60 0 1 {name=l13 lab=vssa}
C {devices/lab_pin.sym} 120 90 0 1 {name=l14 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 180 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 120 150 0 1 {name=l16 lab=foot}
C {devices/lab_pin.sym} 120 180 0 1 {name=l17 lab=vssa}
C {devices/lab_pin.sym} 120 210 0 1 {name=l18 lab=vssa}
T {footer: en low cuts the bias current} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l22 lab=first}
T {en low parks first high, so out low} 460 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 200 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 400 170 0 1 {name=l23 lab=first}
C {devices/lab_pin.sym} 400 230 0 1 {name=l24 lab=vssa}
T {wire load estimate} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l25 lab=first}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l28 lab=out}
T {drives the DTC input resistor} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 60 0 0 {name=l29 lab=first}
C {devices/lab_pin.sym} 720 30 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 720 60 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 720 90 0 1 {name=l32 lab=vssa}
C {devices/capa.sym} 800 200 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 800 170 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 800 230 0 1 {name=l34 lab=vssa}
T {wire load estimate} 840 190 0 0 0.2 0.2 {}
