v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: iref = k vdda / Rb for the pump, a bandgap current for the oscillator} -400 -1020 0 0 0.4 0.4 {}
T {iref = (7/13) vdda / (4 rppd units); the filter R1 is two of the same units, so Icp R1 tracks vdda only} -400 -980 0 0 0.25 0.25 {}
T {MOS junction areas: left at 0, the kit computes them from w, l and ng (pre_layout=1)} -400 -955 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=icp0}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=icp1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=icp2}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=iref_cp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vbp_vco}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_div2}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {en inverter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MIEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MIC0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=icp0b}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {icp0 inverter} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MIC0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l14 sig_type=std_logic lab=icp0b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MIC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=icp1b}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {icp1 inverter} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MIC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 240 0 0 {name=l21 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 20 210 0 1 {name=l22 sig_type=std_logic lab=icp1b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 240 0 0 {name=MIC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 240 0 0 {name=l25 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 440 210 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 270 0 1 {name=l27 sig_type=std_logic lab=icp2b}
C {devices/lab_pin.sym} 440 240 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {icp2 inverter} 480 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=MIC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 240 0 0 {name=l29 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 860 210 0 1 {name=l30 sig_type=std_logic lab=icp2b}
C {devices/lab_pin.sym} 860 270 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 860 240 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1260 240 0 0 {name=RT0 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 210 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l34 sig_type=std_logic lab=dt1}
T {divider top, 6 units} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 240 0 0 {name=RT1 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 210 0 1 {name=l35 sig_type=std_logic lab=dt1}
C {devices/lab_pin.sym} 1680 270 0 1 {name=l36 sig_type=std_logic lab=dt2}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RT2 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l37 sig_type=std_logic lab=dt2}
C {devices/lab_pin.sym} 0 510 0 1 {name=l38 sig_type=std_logic lab=dt3}
C {sg13g2_pr/rppd.sym} 420 480 0 0 {name=RT3 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l39 sig_type=std_logic lab=dt3}
C {devices/lab_pin.sym} 420 510 0 1 {name=l40 sig_type=std_logic lab=dt4}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=RT4 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 450 0 1 {name=l41 sig_type=std_logic lab=dt4}
C {devices/lab_pin.sym} 840 510 0 1 {name=l42 sig_type=std_logic lab=dt5}
C {sg13g2_pr/rppd.sym} 1260 480 0 0 {name=RT5 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l43 sig_type=std_logic lab=dt5}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l44 sig_type=std_logic lab=vr}
C {sg13g2_pr/rppd.sym} 1680 480 0 0 {name=RD0 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l45 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1680 510 0 1 {name=l46 sig_type=std_logic lab=db1}
T {divider bottom, 7 units} 1740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RD1 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l47 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l48 sig_type=std_logic lab=db2}
C {sg13g2_pr/rppd.sym} 420 720 0 0 {name=RD2 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 690 0 1 {name=l49 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 420 750 0 1 {name=l50 sig_type=std_logic lab=db3}
C {sg13g2_pr/rppd.sym} 840 720 0 0 {name=RD3 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 690 0 1 {name=l51 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 840 750 0 1 {name=l52 sig_type=std_logic lab=db4}
C {sg13g2_pr/rppd.sym} 1260 720 0 0 {name=RD4 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l53 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l54 sig_type=std_logic lab=db5}
C {sg13g2_pr/rppd.sym} 1680 720 0 0 {name=RD5 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 690 0 1 {name=l55 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 1680 750 0 1 {name=l56 sig_type=std_logic lab=db6}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RD6 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l57 sig_type=std_logic lab=db6}
C {devices/lab_pin.sym} 0 990 0 1 {name=l58 sig_type=std_logic lab=ndiv}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MDIV l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 960 0 0 {name=l59 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 930 0 1 {name=l60 sig_type=std_logic lab=ndiv}
C {devices/lab_pin.sym} 440 990 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 960 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {cuts the divider when off} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=RB0 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 930 0 1 {name=l63 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 840 990 0 1 {name=l64 sig_type=std_logic lab=rb1}
T {Rb = 2 x R1, same rppd unit as the filter} 900 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 960 0 0 {name=RB1 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l65 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 1260 990 0 1 {name=l66 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 1680 960 0 0 {name=RB2 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 930 0 1 {name=l67 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1680 990 0 1 {name=l68 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RB3 w=1u l=24.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l69 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=MA1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l71 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l72 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {pair, moderate inversion} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MA2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l75 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l76 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=MA3 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l79 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l81 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {load at the master's current density} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=MA4 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l83 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l85 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MA5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l87 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l88 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {tail, 25 uA} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1440 0 0 {name=MP0 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l93 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l95 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l96 sig_type=std_logic lab=vdda}
T {master, 25 uA into Rb} 900 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1440 0 0 {name=MPN l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l97 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l99 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 1440 0 1 {name=l100 sig_type=std_logic lab=vdda}
T {copy into the NMOS diode} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1440 0 0 {name=MN0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 1410 0 1 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {NMOS diode, 25 uA} 1740 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MC4 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l105 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l106 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l107 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {iref_cp base, 4 units} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1680 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l109 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l110 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 440 1710 0 1 {name=l111 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 440 1680 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {dummy switch, same drop} 480 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1680 0 0 {name=MC0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l113 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l114 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l115 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l116 sig_type=std_logic lab=vdda}
T {icp0, 1 unit} 900 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1680 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1680 0 0 {name=l117 sig_type=std_logic lab=icp0b}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l118 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l119 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 1280 1680 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1680 0 0 {name=MC1 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l121 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l122 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l123 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1700 1680 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {icp1, 2 units} 1740 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l125 sig_type=std_logic lab=icp1b}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l126 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l127 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l128 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1920 0 0 {name=MC2 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l129 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l130 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l131 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l132 sig_type=std_logic lab=vdda}
T {icp2, 4 units} 480 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1920 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l133 sig_type=std_logic lab=icp2b}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l134 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l135 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1920 0 0 {name=MD2 l=2u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l137 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l138 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l139 sig_type=std_logic lab=ib_div2}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l140 sig_type=std_logic lab=vdda}
T {ib_div2, 32 units, 100 uA} 1320 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2160 0 0 {name=MU1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 2160 0 0 {name=l149 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 2130 0 1 {name=l150 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 2190 0 1 {name=l151 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 440 2160 0 1 {name=l152 sig_type=std_logic lab=vdda}
T {start-up pull-up, about 1 uA} 480 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2160 0 0 {name=MU2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l153 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l154 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 860 2190 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 860 2160 0 1 {name=l156 sig_type=std_logic lab=vssa}
T {running: holds su low} 900 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2160 0 0 {name=MU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 2160 0 0 {name=l157 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l158 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1280 2190 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 2160 0 1 {name=l160 sig_type=std_logic lab=vssa}
T {kicks the master on} 1320 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2160 0 0 {name=MU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 2160 0 0 {name=l161 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 2130 0 1 {name=l162 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1700 2190 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 2160 0 1 {name=l164 sig_type=std_logic lab=vssa}
T {off: su low} 1740 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l165 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l166 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l167 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l168 sig_type=std_logic lab=vdda}
T {off: mirrors to vdda} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l169 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l170 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l172 sig_type=std_logic lab=vssa}
T {off: NMOS mirrors low} 480 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l173 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l174 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l175 sig_type=std_logic lab=vbp_vco}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {off: vbp_vco to vdda} 900 2440 0 0 0.2 0.2 {}

T {oscillator reference: current-mode bandgap, I = Vbe/R2 + dVbe/R0, flat in supply and temperature} -400 2620 0 0 0.25 0.25 {}
T {its PMOS gate is vbp_vco itself: the tail copies the sources at the same length, so both see the same drain-voltage change with vdda} -400 2650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MG1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l1000 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l1001 sig_type=std_logic lab=vbp_vco}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l1002 sig_type=std_logic lab=vbe_a}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l1003 sig_type=std_logic lab=vdda}
T {Q1 leg, 11 uA; the tail's length and finger} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2700 0 0 {name=MG2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2670 0 1 {name=l1004 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 400 2700 0 0 {name=l1005 sig_type=std_logic lab=vbp_vco}
C {devices/lab_pin.sym} 440 2730 0 1 {name=l1006 sig_type=std_logic lab=vbe_b}
C {devices/lab_pin.sym} 440 2700 0 1 {name=l1007 sig_type=std_logic lab=vdda}
T {Q2 leg} 460 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2700 0 0 {name=MG4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l1008 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l1009 sig_type=std_logic lab=vbp_vco}
C {devices/lab_pin.sym} 860 2730 0 1 {name=l1010 sig_type=std_logic lab=vbn_ref}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l1011 sig_type=std_logic lab=vdda}
T {amplifier and start-up bias} 880 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1260 2700 0 0 {name=QG1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 1280 2730 0 1 {name=l1012 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1240 2700 0 0 {name=l1013 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 2670 0 1 {name=l1014 sig_type=std_logic lab=vbe_a}
T {Q1: one pnpMPA} 1300 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1680 2700 0 0 {name=QG2a model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 1700 2730 0 1 {name=l1015 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1660 2700 0 0 {name=l1016 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 2670 0 1 {name=l1017 sig_type=std_logic lab=ve_x8}
T {Q2: eight pnpMPA} 1720 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 2100 2700 0 0 {name=QG2b model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 2120 2730 0 1 {name=l1018 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l1019 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 2670 0 1 {name=l1020 sig_type=std_logic lab=ve_x8}
C {sg13g2_pr/pnpMPA.sym} 2520 2700 0 0 {name=QG2c model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 2540 2730 0 1 {name=l1021 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2500 2700 0 0 {name=l1022 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2540 2670 0 1 {name=l1023 sig_type=std_logic lab=ve_x8}
C {sg13g2_pr/pnpMPA.sym} 2940 2700 0 0 {name=QG2d model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 2960 2730 0 1 {name=l1024 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2920 2700 0 0 {name=l1025 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2960 2670 0 1 {name=l1026 sig_type=std_logic lab=ve_x8}
C {sg13g2_pr/pnpMPA.sym} 1680 2940 0 0 {name=QG2e model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 1700 2970 0 1 {name=l1027 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1660 2940 0 0 {name=l1028 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 2910 0 1 {name=l1029 sig_type=std_logic lab=ve_x8}
C {sg13g2_pr/pnpMPA.sym} 2100 2940 0 0 {name=QG2f model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l1030 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2080 2940 0 0 {name=l1031 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 2910 0 1 {name=l1032 sig_type=std_logic lab=ve_x8}
C {sg13g2_pr/pnpMPA.sym} 2520 2940 0 0 {name=QG2g model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 2540 2970 0 1 {name=l1033 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2500 2940 0 0 {name=l1034 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2540 2910 0 1 {name=l1035 sig_type=std_logic lab=ve_x8}
C {sg13g2_pr/pnpMPA.sym} 2940 2940 0 0 {name=QG2h model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {devices/lab_pin.sym} 2960 2970 0 1 {name=l1036 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2920 2940 0 0 {name=l1037 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2960 2910 0 1 {name=l1038 sig_type=std_logic lab=ve_x8}
C {sg13g2_pr/rppd.sym} 0 3180 0 0 {name=RG0 w=1u l=50u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l1039 sig_type=std_logic lab=vbe_b}
C {devices/lab_pin.sym} 0 3210 0 1 {name=l1040 sig_type=std_logic lab=ve_x8}
T {R0, 12.5 k: the PTAT part, dVbe = VT ln 8 plus the pair's offset} 60 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3180 0 0 {name=RG2a w=0.5u l=251u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 3150 0 1 {name=l1041 sig_type=std_logic lab=vbe_a}
C {devices/lab_pin.sym} 420 3210 0 1 {name=l1042 sig_type=std_logic lab=vssa}
T {R2, 130 k: the CTAT part; the ratio also cancels rppd's +170 ppm/K. Both 14 % longer than first drawn to take back the offset's extra current} 480 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3180 0 0 {name=RG2b w=0.5u l=251u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 3150 0 1 {name=l1043 sig_type=std_logic lab=vbe_b}
C {devices/lab_pin.sym} 840 3210 0 1 {name=l1044 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3180 0 0 {name=MGA1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 3150 0 1 {name=l1045 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 1240 3180 0 0 {name=l1046 sig_type=std_logic lab=vbe_b}
C {devices/lab_pin.sym} 1280 3210 0 1 {name=l1047 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 1280 3180 0 1 {name=l1048 sig_type=std_logic lab=vssa}
T {NMOS pair: its inputs sit at Vbe, 0.6-0.9 V. MGA2 is 25 % wider on purpose: at equal inputs it pulls vbp_vco down, so while the diodes are still off the loop climbs instead of resting in a false state just below them (seen at -40 C at every process)} 1300 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3180 0 0 {name=MGA2 l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3150 0 1 {name=l1049 sig_type=std_logic lab=vbp_vco}
C {devices/lab_pin.sym} 1660 3180 0 0 {name=l1050 sig_type=std_logic lab=vbe_a}
C {devices/lab_pin.sym} 1700 3210 0 1 {name=l1051 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 1700 3180 0 1 {name=l1052 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3180 0 0 {name=MGA3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3150 0 1 {name=l1053 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2080 3180 0 0 {name=l1054 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 2120 3210 0 1 {name=l1055 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 2120 3180 0 1 {name=l1056 sig_type=std_logic lab=vdda}
T {mirror load} 2140 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3180 0 0 {name=MGA4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 3150 0 1 {name=l1057 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2500 3180 0 0 {name=l1058 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 2540 3210 0 1 {name=l1059 sig_type=std_logic lab=vbp_vco}
C {devices/lab_pin.sym} 2540 3180 0 1 {name=l1060 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3420 0 0 {name=MGA5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l1061 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} -20 3420 0 0 {name=l1062 sig_type=std_logic lab=vbn_ref}
C {devices/lab_pin.sym} 20 3450 0 1 {name=l1063 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 3420 0 1 {name=l1064 sig_type=std_logic lab=vssa}
T {amplifier tail, 5 uA} 40 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3420 0 0 {name=CGC model=cap_cmim w=20u l=20u spiceprefix=X m=1}
C {devices/lab_pin.sym} 420 3390 0 1 {name=l1065 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 3450 0 1 {name=l1066 sig_type=std_logic lab=vbp_vco}
T {dominant pole, 0.6 pF to vdda: the gate follows supply ripple} 480 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3420 0 0 {name=MGN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3390 0 1 {name=l1067 sig_type=std_logic lab=vbn_ref}
C {devices/lab_pin.sym} 820 3420 0 0 {name=l1068 sig_type=std_logic lab=vbn_ref}
C {devices/lab_pin.sym} 860 3450 0 1 {name=l1069 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 860 3420 0 1 {name=l1070 sig_type=std_logic lab=vssa}
T {NMOS diode, 11 uA} 880 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3420 0 0 {name=MGU1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 3390 0 1 {name=l1071 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1240 3420 0 0 {name=l1072 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1280 3450 0 1 {name=l1073 sig_type=std_logic lab=start_ref}
C {devices/lab_pin.sym} 1280 3420 0 1 {name=l1074 sig_type=std_logic lab=vdda}
T {start-up pull-up, about 1 uA} 1300 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3420 0 0 {name=MGU2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3390 0 1 {name=l1075 sig_type=std_logic lab=start_ref}
C {devices/lab_pin.sym} 1660 3420 0 0 {name=l1076 sig_type=std_logic lab=vbn_ref}
C {devices/lab_pin.sym} 1700 3450 0 1 {name=l1077 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 3420 0 1 {name=l1078 sig_type=std_logic lab=vssa}
T {running: holds start_ref low; 2 um long so the kick lasts until the diodes conduct} 1720 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3420 0 0 {name=MGU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3390 0 1 {name=l1079 sig_type=std_logic lab=vbp_vco}
C {devices/lab_pin.sym} 2080 3420 0 0 {name=l1080 sig_type=std_logic lab=start_ref}
C {devices/lab_pin.sym} 2120 3450 0 1 {name=l1081 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 3420 0 1 {name=l1082 sig_type=std_logic lab=vssa}
T {kicks the reference on} 2140 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3660 0 0 {name=MGU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l1083 sig_type=std_logic lab=start_ref}
C {devices/lab_pin.sym} -20 3660 0 0 {name=l1084 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 3690 0 1 {name=l1085 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 3660 0 1 {name=l1086 sig_type=std_logic lab=vssa}
T {off: start_ref low} 40 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3660 0 0 {name=MGO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3630 0 1 {name=l1087 sig_type=std_logic lab=vbn_ref}
C {devices/lab_pin.sym} 400 3660 0 0 {name=l1088 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 3690 0 1 {name=l1089 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 3660 0 1 {name=l1090 sig_type=std_logic lab=vssa}
T {off: amplifier tail off} 460 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CCa model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3870 0 1 {name=l1093 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 0 3930 0 1 {name=l1094 sig_type=std_logic lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 420 3900 0 0 {name=CCb model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3870 0 1 {name=l1095 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 3930 0 1 {name=l1096 sig_type=std_logic lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 840 3900 0 0 {name=CCc model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 3870 0 1 {name=l1097 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 840 3930 0 1 {name=l1098 sig_type=std_logic lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 1260 3900 0 0 {name=CCd model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3870 0 1 {name=l1099 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1260 3930 0 1 {name=l1100 sig_type=std_logic lab=vgp}
T {CC: dominant pole, 2.4 pF, as four 20 x 20 um in parallel (the area of one 40 x 40): the kit's cap_cmim generator draws at most 30 x 30} 0 3960 0 0 0.2 0.2 {}
T {the line from vbp_vco to the oscillator is a wire between blocks: its load estimate stands with the others in spice/rudnel.spice} -400 3760 0 0 0.2 0.2 {}
