v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=code3}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} -400 -20 0 0 {name=p8 lab=code5}
C {devices/ipin.sym} -400 20 0 0 {name=p9 lab=code6}
C {devices/iopin.sym} -400 60 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=vssa}
T {junction areas: kit MOS subcircuit computes as/ad/ps/pd from w, l, ng (pre_layout=1)} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1 w=1u l=7.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} -200 30 0 1 {name=l2 lab=load}
T {2.0 kohm: with the 2.13 fF unit, 6.5 ps LSB at tt} -160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=C7 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 270 0 1 {name=l3 lab=load}
C {devices/lab_pin.sym} -100 330 0 1 {name=l4 lab=vssa}
T {60 fF fixed: the shortest ramp stays long, so the root law of the sense delay bends little over the codes} -60 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=C8 m=1 value=3f}
C {devices/lab_pin.sym} 0 270 0 1 {name=l5 lab=load}
C {devices/lab_pin.sym} 0 330 0 1 {name=l6 lab=vssa}
T {wire load estimate} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C0 model=cap_cmim w=1.140u l=1.140u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l7 lab=load}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l8 lab=plate0}
T {1 x 2.13 fF} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 30 0 0 {name=M0 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 30 0 0 {name=l9 lab=code0}
C {devices/lab_pin.sym} 100 0 0 1 {name=l10 lab=plate0}
C {devices/lab_pin.sym} 100 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 100 60 0 1 {name=l12 lab=vssa}
T {0.15 um fingers, even count: drain junction scales with C} 140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -100 0 0 {name=C1 model=cap_cmim w=1.635u l=1.635u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l13 lab=load}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l14 lab=plate1}
T {2 units} 300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 30 0 0 {name=M1 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=code1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l16 lab=plate1}
C {devices/lab_pin.sym} 260 30 0 1 {name=l17 lab=vssa}
C {devices/lab_pin.sym} 260 60 0 1 {name=l18 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 -100 0 0 {name=C2 model=cap_cmim w=2.330u l=2.330u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l19 lab=load}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l20 lab=plate2}
T {4 units} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 30 0 0 {name=M2 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l21 lab=code2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l22 lab=plate2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 420 60 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 580 -100 0 0 {name=C3 model=cap_cmim w=3.320u l=3.320u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l25 lab=load}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l26 lab=plate3}
T {8 units} 620 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 30 0 0 {name=M3 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l27 lab=code3}
C {devices/lab_pin.sym} 580 0 0 1 {name=l28 lab=plate3}
C {devices/lab_pin.sym} 580 30 0 1 {name=l29 lab=vssa}
C {devices/lab_pin.sym} 580 60 0 1 {name=l30 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 740 -100 0 0 {name=C4 model=cap_cmim w=4.715u l=4.715u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l31 lab=load}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l32 lab=plate4}
T {16 units} 780 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 30 0 0 {name=M4 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 0 {name=l33 lab=code4}
C {devices/lab_pin.sym} 740 0 0 1 {name=l34 lab=plate4}
C {devices/lab_pin.sym} 740 30 0 1 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 740 60 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C5 model=cap_cmim w=6.690u l=6.690u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l37 lab=load}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l38 lab=plate5}
T {32 units} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 30 0 0 {name=M5 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 0 {name=l39 lab=code5}
C {devices/lab_pin.sym} 900 0 0 1 {name=l40 lab=plate5}
C {devices/lab_pin.sym} 900 30 0 1 {name=l41 lab=vssa}
C {devices/lab_pin.sym} 900 60 0 1 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1060 -100 0 0 {name=C6 model=cap_cmim w=9.485u l=9.485u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l43 lab=load}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l44 lab=plate6}
T {64 units} 1100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 30 0 0 {name=M6 l=0.13u w=19.2u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l45 lab=code6}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l46 lab=plate6}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l48 lab=vssa}
T {side s: 1.5 fF/um2 area plus 0.04 fF/um edge, so every weight is an exact binary multiple} 100 -220 0 0 0.2 0.2 {}
T {an off plate floats while in is high, leaving the switch junction in series} 100 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=M7 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l49 lab=load}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l52 lab=sense}
T {sense: its delay grows as the root of the ramp time, so it is made strong for INL} 1460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M8 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l53 lab=load}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l54 lab=sense}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l56 lab=vssa}
C {devices/capa.sym} 1500 200 0 0 {name=C9 m=1 value=2f}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l57 lab=sense}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l58 lab=vssa}
T {wire load estimate} 1540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=M9 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l59 lab=sense}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l60 lab=vdda}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l62 lab=out}
T {driver: small against the next R1} 1760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=M10 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l63 lab=sense}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l64 lab=out}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l65 lab=vssa}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l66 lab=vssa}
C {devices/capa.sym} 1800 200 0 0 {name=C10 m=1 value=3f}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l68 lab=vssa}
T {wire load estimate} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 500 0 0 {name=l69 lab=in}
C {devices/lab_pin.sym} -280 470 0 1 {name=l70 lab=vdda}
C {devices/lab_pin.sym} -280 500 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} -280 530 0 1 {name=l72 lab=clear}
T {clear follows in low} -240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 620 0 0 {name=l73 lab=in}
C {devices/lab_pin.sym} -280 590 0 1 {name=l74 lab=clear}
C {devices/lab_pin.sym} -280 620 0 1 {name=l75 lab=vssa}
C {devices/lab_pin.sym} -280 650 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 560 0 0 {name=l77 lab=clear}
C {devices/lab_pin.sym} 20 530 0 1 {name=l78 lab=load}
C {devices/lab_pin.sym} 20 560 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 20 590 0 1 {name=l80 lab=vssa}
T {pulls load down while in is low, so the fall settles within the half period and no delay depends on the last code} 60 550 0 0 0.2 0.2 {}
T {M13 overlaps the rising edge for one inverter delay: a fixed charge, the same at every code} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 150 0 0 {name=MR4 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 150 0 0 {name=l97 lab=reset}
C {devices/lab_pin.sym} 740 120 0 1 {name=l98 lab=plate4}
C {devices/lab_pin.sym} 740 150 0 1 {name=l99 lab=vssa}
C {devices/lab_pin.sym} 740 180 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 150 0 0 {name=MR5 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 150 0 0 {name=l101 lab=reset}
C {devices/lab_pin.sym} 900 120 0 1 {name=l102 lab=plate5}
C {devices/lab_pin.sym} 900 150 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 900 180 0 1 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 150 0 0 {name=MR6 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l105 lab=reset}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l106 lab=plate6}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l108 lab=vssa}
T {plate resets: after in falls the three large plates are grounded with the load node, so each rising edge finds them floating with no charge and the delay keeps no memory of earlier codes} 720 220 0 0 0.2 0.2 {}
T {binary like their switches, so the weights stay binary; a reset on the four small plates would add more drain to them than their share} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 800 0 0 {name=RD w=0.5u l=74u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 770 0 1 {name=l201 lab=clear}
C {devices/lab_pin.sym} -500 830 0 1 {name=l202 lab=dly}
C {sg13g2_pr/cap_cmim.sym} -400 900 0 0 {name=CD model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 870 0 1 {name=l203 lab=dly}
C {devices/lab_pin.sym} -400 930 0 1 {name=l204 lab=vssa}
T {reset pulse: dly rises through 40 kohm and 50 fF, so reset lasts 1.5 to 2.3 ns over the corners and ends at least 1 ns before the next rising edge} -540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 900 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -300 900 0 0 {name=l205 lab=in}
C {devices/lab_pin.sym} -260 870 0 1 {name=l206 lab=dly}
C {devices/lab_pin.sym} -260 900 0 1 {name=l207 lab=vssa}
C {devices/lab_pin.sym} -260 930 0 1 {name=l208 lab=vssa}
T {empties dly while in is high, so every pulse starts from 0 V} -240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l209 lab=in}
C {devices/lab_pin.sym} 20 770 0 1 {name=l210 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 1 {name=l211 lab=vdda}
C {devices/lab_pin.sym} 20 830 0 1 {name=l212 lab=nor_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l213 lab=dly}
C {devices/lab_pin.sym} 20 870 0 1 {name=l214 lab=nor_mid}
C {devices/lab_pin.sym} 20 900 0 1 {name=l215 lab=vdda}
C {devices/lab_pin.sym} 20 930 0 1 {name=l216 lab=reset}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l217 lab=in}
C {devices/lab_pin.sym} 220 770 0 1 {name=l218 lab=reset}
C {devices/lab_pin.sym} 220 800 0 1 {name=l219 lab=vssa}
C {devices/lab_pin.sym} 220 830 0 1 {name=l220 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 900 0 0 {name=l221 lab=dly}
C {devices/lab_pin.sym} 220 870 0 1 {name=l222 lab=reset}
C {devices/lab_pin.sym} 220 900 0 1 {name=l223 lab=vssa}
C {devices/lab_pin.sym} 220 930 0 1 {name=l224 lab=vssa}
T {reset = NOR(in, dly); the slow dly edge turns the resets off slowly, which keeps their channel charge off the plates} 40 950 0 0 0.2 0.2 {}
