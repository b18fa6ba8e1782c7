v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=late}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vssa}
T {Bang-bang phase detector: StrongARM latch and NAND latch} -420 -280 0 0 0.3 0.3 {}
T {Junction areas and perimeters: the kit's MOS subcircuit computes them from w, l and ng (pre_layout=1).} -420 40 0 0 0.2 0.2 {}
T {late = 1 when d was still low at the rising edge of ck: div rose after refd.} -420 70 0 0 0.2 0.2 {}
T {The d path is longer than the ck path by the latch's own sampling delay; MT7, MT8 and RC set the offset to -0.5, +0.4 and -0.4 ps at tt, ss and ff.} -420 100 0 0 0.2 0.2 {}
T {Widths in the ck and d paths and the latch are four times the speed sizing: six mismatch samples at tt gave offsets of -2.9 to 0 ps; at one times, -1.8 to +8.3 ps.} -420 130 0 0 0.2 0.2 {}
T {late holds from about 0.3 to 0.75 ns after ck until the next ck edge.} -420 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MC1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l0 lab=ck}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=ckb}
T {ck buffer: sharp tail edge} 130 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 lab=ck}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=RC w=4u l=2.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l8 lab=ckb}
C {devices/lab_pin.sym} 0 110 0 1 {name=l9 lab=ckr}
T {trims the offset; RC spreads little over corners} 130 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MC3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=ckr}
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vdda}
C {devices/lab_pin.sym} 20 250 0 1 {name=l13 lab=cki}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MC4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=ckr}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=cki}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 lab=vssa}
C {devices/lab_pin.sym} 20 390 0 1 {name=l17 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MT1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 20 530 0 1 {name=l21 lab=d1}
T {d path: two stages more than ck,} 130 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 640 0 0 {name=l22 lab=d}
C {devices/lab_pin.sym} 20 610 0 1 {name=l23 lab=d1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l24 lab=vssa}
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MT7 l=0.195u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 780 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 20 780 0 1 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=d2}
T {long L: the latch samples well after its tail edge} 130 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MT8 l=0.195u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 920 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 20 890 0 1 {name=l31 lab=d2}
C {devices/lab_pin.sym} 20 920 0 1 {name=l32 lab=vssa}
C {devices/lab_pin.sym} 20 950 0 1 {name=l33 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MT9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l34 lab=d2}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l37 lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MT10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l38 lab=d2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l39 lab=db}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l40 lab=vssa}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l41 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MT3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l42 lab=db}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l44 lab=vdda}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l45 lab=dp}
T {dp through an inverter,} 130 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=MT4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l46 lab=db}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l47 lab=dp}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l48 lab=vssa}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l49 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=MT5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l51 lab=dn}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l52 lab=vssa}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l53 lab=db}
T {dn through an always-on gate: they cross together} 650 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 80 0 0 {name=MT6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 80 0 0 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 540 50 0 1 {name=l55 lab=db}
C {devices/lab_pin.sym} 540 80 0 1 {name=l56 lab=vdda}
C {devices/lab_pin.sym} 540 110 0 1 {name=l57 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M0 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l58 lab=cki}
C {devices/lab_pin.sym} 540 190 0 1 {name=l59 lab=s}
C {devices/lab_pin.sym} 540 220 0 1 {name=l60 lab=vssa}
C {devices/lab_pin.sym} 540 250 0 1 {name=l61 lab=vssa}
T {tail: samples on ck rise} 650 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 360 0 0 {name=l62 lab=dp}
C {devices/lab_pin.sym} 540 330 0 1 {name=l63 lab=n1}
C {devices/lab_pin.sym} 540 360 0 1 {name=l64 lab=vssa}
C {devices/lab_pin.sym} 540 390 0 1 {name=l65 lab=s}
T {full-swing pair decides fast} 650 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 500 0 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 540 470 0 1 {name=l67 lab=n2}
C {devices/lab_pin.sym} 540 500 0 1 {name=l68 lab=vssa}
C {devices/lab_pin.sym} 540 530 0 1 {name=l69 lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 640 0 0 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 540 610 0 1 {name=l71 lab=n1}
C {devices/lab_pin.sym} 540 640 0 1 {name=l72 lab=vssa}
C {devices/lab_pin.sym} 540 670 0 1 {name=l73 lab=n2}
T {always on: a d edge after the decision cannot stall it} 650 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 780 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 540 750 0 1 {name=l75 lab=outn}
C {devices/lab_pin.sym} 540 780 0 1 {name=l76 lab=vssa}
C {devices/lab_pin.sym} 540 810 0 1 {name=l77 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 920 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 920 0 0 {name=l78 lab=outn}
C {devices/lab_pin.sym} 540 890 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 540 920 0 1 {name=l80 lab=vssa}
C {devices/lab_pin.sym} 540 950 0 1 {name=l81 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l84 lab=vdda}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l85 lab=outn}
T {cross-coupled: regenerates} 650 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l86 lab=outn}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l88 lab=vdda}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l89 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1340 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l90 lab=cki}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 540 1340 0 1 {name=l92 lab=vdda}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l93 lab=outn}
T {precharge while ck low} 650 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l94 lab=cki}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l95 lab=vdda}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l96 lab=vdda}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l97 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -60 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l98 lab=cki}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l100 lab=vdda}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l101 lab=n1}
T {precharge inner nodes: no memory} 1170 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 80 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l102 lab=cki}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l104 lab=vdda}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l105 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l106 lab=outn}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l108 lab=vdda}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l109 lab=an}
T {buffers: equal loads on outp and outn whatever the state} 1170 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l110 lab=outn}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l111 lab=an}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l112 lab=vssa}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l113 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 500 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l114 lab=outp}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l116 lab=vdda}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l117 lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l118 lab=outp}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l119 lab=ap}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l120 lab=vssa}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l121 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l122 lab=ap}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l123 lab=vdda}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l124 lab=vdda}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l125 lab=m15}
T {NOR latch: an sets early, ap sets late} 1170 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 920 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l126 lab=ql}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l127 lab=m15}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l128 lab=vdda}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l129 lab=qe}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l130 lab=ap}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l131 lab=qe}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l132 lab=vssa}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l133 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l134 lab=ql}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l135 lab=qe}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l136 lab=vssa}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l137 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1340 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1340 0 0 {name=l138 lab=an}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l139 lab=vdda}
C {devices/lab_pin.sym} 1060 1340 0 1 {name=l140 lab=vdda}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l141 lab=m19}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l142 lab=qe}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l143 lab=m19}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l144 lab=vdda}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l145 lab=ql}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -60 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l146 lab=an}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l147 lab=ql}
C {devices/lab_pin.sym} 1580 -60 0 1 {name=l148 lab=vssa}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l149 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 80 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l150 lab=qe}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l151 lab=ql}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l152 lab=vssa}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l153 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l154 lab=qe}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l156 lab=vdda}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l157 lab=late}
T {late = not qe} 1690 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l158 lab=qe}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l159 lab=late}
C {devices/lab_pin.sym} 1580 360 0 1 {name=l160 lab=vssa}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l161 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l162 lab=ql}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l164 lab=vdda}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l165 lab=qd}
T {dummy: equal latch loads} 1690 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l166 lab=ql}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l167 lab=qd}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l168 lab=vssa}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l169 lab=vssa}
C {devices/capa.sym} 1560 780 0 0 {name=CW m=1 value=3f}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l170 lab=late}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l171 lab=vssa}
T {wire load estimate, to the capture flop} 1690 770 0 0 0.2 0.2 {}
