v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vssa}
T {Three inverters tapered by about 3.5 into 200 fF; out is the inverse of in} -400 -560 0 0 0.25 0.25 {}
T {Junction areas: the kit MOS subcircuit computes as/ad/ps/pd from w, l and ng (pre_layout=1)} -400 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {small, keeps the ck2 load near 4 fF} 45 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mn1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mp2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {taper 3.3} 645 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mn2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mp3 l=0.13u w=17u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {taper 3.4, fanout 5 into 200 fF} 1245 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mn3 l=0.13u w=8.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cw1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l25 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l26 sig_type=std_logic lab=vssa}
T {wire load estimate} 1845 40 0 0 0.15 0.15 {}
