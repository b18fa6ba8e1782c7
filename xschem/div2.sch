v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=ck2}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
T {CML master-slave divide-by-2 with an AC-coupled self-biased CMOS converter} -400 -620 0 0 0.25 0.25 {}
T {Junction areas: the kit MOS subcircuit computes as/ad/ps/pd from w, l and ng (pre_layout=1)} -400 -590 0 0 0.25 0.25 {}
T {The tank nodes sit at 0.6 V, too low for a tail and a clock pair in series: they are AC coupled onto 0.85 vdda} -400 -560 0 0 0.25 0.25 {}
T {Master tracks while gp (inp) is high, slave while gn (inn) is high; the master takes the slave output crossed} -400 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cip model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gp}
T {input coupling, 100 fF against 50 fF of clock gates} 45 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cin model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbp w=0.5u l=40u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=gp}
T {gate bias feed, 21 kohm, corner 60 MHz} 645 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rbn w=0.5u l=40u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rt w=0.5u l=7u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vcm}
T {clock common mode 0.85 vdda, 45 uA} 1245 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rb w=0.5u l=40u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cvcm model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=vssa}
T {quiets the common mode} 1845 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mref l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {bias reference, geometry fixed by the bias interface} 2145 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mtm l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l19 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {master tail, 8 x 100 uA, sits near 0.3 V} 45 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mts l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l23 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 280 250 0 0 {name=l24 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 280 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 250 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {slave tail, 8 x 100 uA} 345 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mcm1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l27 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 580 250 0 0 {name=l28 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 280 0 1 {name=l29 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 620 250 0 1 {name=l30 sig_type=std_logic lab=vssa}
T {master clock, track} 645 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Mcm2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l31 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 880 250 0 0 {name=l32 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 920 280 0 1 {name=l33 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 920 250 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {master clock, hold} 945 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Mdm1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l35 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l36 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l37 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {master input, crossed from slave} 1245 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Mdm2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l39 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l40 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l41 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=Mhm1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l43 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l44 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l45 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {master regeneration} 1845 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=Mhm2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l47 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l48 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l49 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=Rm1 w=1u l=3.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 0 530 0 0 {name=l52 sig_type=std_logic lab=mp}
T {1 kohm, about 0.55 V swing} 45 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rm2 w=1u l=3.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 300 530 0 0 {name=l54 sig_type=std_logic lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mcs1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l55 sig_type=std_logic lab=as}
C {devices/lab_pin.sym} 580 500 0 0 {name=l56 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 530 0 1 {name=l57 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 620 500 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {slave clock, track} 645 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mcs2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l59 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 880 500 0 0 {name=l60 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 920 530 0 1 {name=l61 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 920 500 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {slave clock, hold} 945 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mds1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l63 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l64 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l65 sig_type=std_logic lab=as}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {slave input} 1245 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Mds2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l67 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l68 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l69 sig_type=std_logic lab=as}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Mhs1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l71 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l72 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l73 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {slave regeneration} 1845 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=Mhs2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l75 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l76 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l77 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=Rs1 w=1u l=3.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=l79 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 0 780 0 0 {name=l80 sig_type=std_logic lab=sp}
T {1 kohm load} 45 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 750 0 0 {name=Rs2 w=1u l=3.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 720 0 0 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 300 780 0 0 {name=l82 sig_type=std_logic lab=sn}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=Cwm1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 720 0 0 {name=l83 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 600 780 0 0 {name=l84 sig_type=std_logic lab=vssa}
T {wire load estimate} 645 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=Cwm2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 0 {name=l85 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 900 780 0 0 {name=l86 sig_type=std_logic lab=vssa}
T {wire load estimate} 945 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=Cws1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l87 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l88 sig_type=std_logic lab=vssa}
T {wire load estimate} 1245 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=Cws2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l89 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l90 sig_type=std_logic lab=vssa}
T {wire load estimate} 1545 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 750 0 0 {name=Cc model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l91 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l92 sig_type=std_logic lab=xi}
T {coupling, 100 fF against 10 fF at xi} 1845 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 750 0 0 {name=Cd model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l93 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2100 780 0 0 {name=l94 sig_type=std_logic lab=vssa}
T {balances the converter load on sp} 2145 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l95 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l96 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l98 sig_type=std_logic lab=vdda}
T {self-biased inverter, sits at its trip point} 45 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l99 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l100 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=Rf w=0.5u l=70u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l103 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l104 sig_type=std_logic lab=xo}
T {feedback, 36 kohm, high-pass near 0.3 GHz} 645 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l105 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l106 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 920 970 0 1 {name=l107 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {squares up} 945 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l109 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l110 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=Mp3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l113 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l114 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l115 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l116 sig_type=std_logic lab=vdda}
T {drives mmd, fcnt and obuf, about 50 fF} 1545 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mn3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l117 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l118 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=Cwo model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l121 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l122 sig_type=std_logic lab=vssa}
T {wire load estimate, ck2 spine} 2145 1040 0 0 0.15 0.15 {}
