v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=div}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=vssa}
T {Tristate PFD: resettable TSPC flops that hold their state until the reset, delayed reset} -420 -280 0 0 0.3 0.3 {}
T {Junction areas and perimeters: the kit's MOS subcircuit computes them from w, l and ng (pre_layout=1).} -420 200 0 0 0.2 0.2 {}
T {Minimum up and dn pulse about 190 ps at tt, 145 ps at ff, 250 ps at ss (pfd bench): rst driver, RR and the flop's reset path.} -420 230 0 0 0.2 0.2 {}
T {upb and dnb go through an always-on gate instead of a second inverter: the pump needs both edges within 5 ps.} -420 260 0 0 0.2 0.2 {}
T {Flop u is repeated for div as flop d.} -420 290 0 0 0.2 0.2 {}
T {y has no precharge from its input and a weak keeper: up (dn) stays high after refd (div) falls, until the reset. A div pulse (one ck2 period from the mmd) that ends before refd rises still gives dn until refd comes.} -420 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l0 lab=rst}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=au}
T {reset gate of the precharge} 130 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 lab=ref}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=au}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=xu}
T {x high while ck low} 130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=Mu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 80 0 0 {name=l8 lab=rst}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 lab=xu}
C {devices/lab_pin.sym} 20 80 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 20 110 0 1 {name=l11 lab=vssa}
T {reset clears x} 130 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mu5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l16 lab=xu}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 20 360 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 20 390 0 1 {name=l19 lab=yu}
T {x low forces y high: static reset} 130 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mu6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l20 lab=ref}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 lab=yu}
C {devices/lab_pin.sym} 20 500 0 1 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 lab=bu}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=Mu7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 640 0 0 {name=l24 lab=xu}
C {devices/lab_pin.sym} 20 610 0 1 {name=l25 lab=bu}
C {devices/lab_pin.sym} 20 640 0 1 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 20 670 0 1 {name=l27 lab=vssa}
T {x high (armed, no reset) lets ck pull y down; as wide as the ck device, so the stack evaluates in one gate delay} 130 630 0 0 0.2 0.2 {}
T {evaluate on ck rise; ck on top, so y shares no charge with b while ck is low} 130 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Mu8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 780 0 0 {name=l28 lab=yu}
C {devices/lab_pin.sym} 20 750 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 20 780 0 1 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 20 810 0 1 {name=l31 lab=qu}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=Mu9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 920 0 0 {name=l32 lab=yu}
C {devices/lab_pin.sym} 20 890 0 1 {name=l33 lab=qu}
C {devices/lab_pin.sym} 20 920 0 1 {name=l34 lab=vssa}
C {devices/lab_pin.sym} 20 950 0 1 {name=l35 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=Mu10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l36 lab=yu}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l39 lab=rqu}
T {own copy of q for the reset keeps its kickback off the outputs} 130 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mu11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l40 lab=yu}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l41 lab=rqu}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l43 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=Md1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l44 lab=rst}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l46 lab=vdda}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l47 lab=ad}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=Md2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l48 lab=div}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l49 lab=ad}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l51 lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=Md3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l52 lab=rst}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l53 lab=xd}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l55 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=Md5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l60 lab=xd}
C {devices/lab_pin.sym} 540 190 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 540 220 0 1 {name=l62 lab=vdda}
C {devices/lab_pin.sym} 540 250 0 1 {name=l63 lab=yd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=Md6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 360 0 0 {name=l64 lab=div}
C {devices/lab_pin.sym} 540 330 0 1 {name=l65 lab=yd}
C {devices/lab_pin.sym} 540 360 0 1 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 540 390 0 1 {name=l67 lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=Md7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 500 0 0 {name=l68 lab=xd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l69 lab=bd}
C {devices/lab_pin.sym} 540 500 0 1 {name=l70 lab=vssa}
C {devices/lab_pin.sym} 540 530 0 1 {name=l71 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=Md8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 640 0 0 {name=l72 lab=yd}
C {devices/lab_pin.sym} 540 610 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 540 640 0 1 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 540 670 0 1 {name=l75 lab=qd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=Md9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 780 0 0 {name=l76 lab=yd}
C {devices/lab_pin.sym} 540 750 0 1 {name=l77 lab=qd}
C {devices/lab_pin.sym} 540 780 0 1 {name=l78 lab=vssa}
C {devices/lab_pin.sym} 540 810 0 1 {name=l79 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=Md10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 920 0 0 {name=l80 lab=yd}
C {devices/lab_pin.sym} 540 890 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 540 920 0 1 {name=l82 lab=vdda}
C {devices/lab_pin.sym} 540 950 0 1 {name=l83 lab=rqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=Md11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l84 lab=yd}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l85 lab=rqd}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l86 lab=vssa}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l87 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l88 lab=en}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l90 lab=vdda}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l91 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1340 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l93 lab=enb}
C {devices/lab_pin.sym} 540 1340 0 1 {name=l94 lab=vssa}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l95 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MR3 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l96 lab=rqu}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l97 lab=ra}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l98 lab=vssa}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l99 lab=rn1}
T {series pairs in both orders: no offset between ref and div} 1170 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -60 0 0 {name=MR4 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l100 lab=rqd}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l101 lab=rn1}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l102 lab=vssa}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l103 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 80 0 0 {name=MR5 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l104 lab=rqd}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l105 lab=ra}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l106 lab=vssa}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l107 lab=rn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MR6 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l108 lab=rqu}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l109 lab=rn2}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l110 lab=vssa}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l111 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MR7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l112 lab=enb}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l113 lab=ra}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l114 lab=vssa}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l115 lab=vssa}
T {en low holds reset} 1170 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 500 0 0 {name=MR8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l116 lab=rqu}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l117 lab=rp}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l118 lab=vdda}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l119 lab=ra}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MR11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l120 lab=rqd}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l121 lab=rp}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l122 lab=vdda}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l123 lab=ra}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MR12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l124 lab=enb}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l126 lab=vdda}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l127 lab=rp}
C {sg13g2_pr/rppd.sym} 1040 920 0 0 {name=RR w=0.5u l=8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 890 0 1 {name=l128 lab=ra}
C {devices/lab_pin.sym} 1040 950 0 1 {name=l129 lab=rag}
T {RC part of the reset delay: spreads less over corners than gates} 1170 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=MR9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l130 lab=rag}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l132 lab=vdda}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l133 lab=rst}
T {reset driver; its size sets the minimum pulse} 1170 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MR10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l134 lab=rag}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l135 lab=rst}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l136 lab=vssa}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l137 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1340 0 0 {name=MOu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1340 0 0 {name=l138 lab=qu}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l139 lab=vdda}
C {devices/lab_pin.sym} 1060 1340 0 1 {name=l140 lab=vdda}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l141 lab=ui}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 0 {name=MOu2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l142 lab=qu}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l143 lab=ui}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l144 lab=vssa}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l145 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -60 0 0 {name=MOu3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l146 lab=ui}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 1580 -60 0 1 {name=l148 lab=vdda}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l149 lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 80 0 0 {name=MOu4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l150 lab=ui}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l151 lab=up}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l152 lab=vssa}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l153 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MOu5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l154 lab=vdda}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l155 lab=ut}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l156 lab=vssa}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l157 lab=qu}
T {always-on gate matches one inverter} 1690 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 360 0 0 {name=MOu6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l158 lab=vssa}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l159 lab=qu}
C {devices/lab_pin.sym} 1580 360 0 1 {name=l160 lab=vdda}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l161 lab=ut}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=MOu7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l162 lab=ut}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l164 lab=vdda}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l165 lab=upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=MOu8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l166 lab=ut}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l167 lab=upb}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l168 lab=vssa}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l169 lab=vssa}
C {devices/capa.sym} 1560 780 0 0 {name=Cu1 m=1 value=4f}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l170 lab=up}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l171 lab=vssa}
T {wire load estimate, 25 um to the pump} 1690 770 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 920 0 0 {name=Cu2 m=1 value=4f}
C {devices/lab_pin.sym} 1560 890 0 1 {name=l172 lab=upb}
C {devices/lab_pin.sym} 1560 950 0 1 {name=l173 lab=vssa}
T {wire load estimate} 1690 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1060 0 0 {name=MOd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1060 0 0 {name=l174 lab=qd}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 1580 1060 0 1 {name=l176 lab=vdda}
C {devices/lab_pin.sym} 1580 1090 0 1 {name=l177 lab=di}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MOd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l178 lab=qd}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l179 lab=di}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l180 lab=vssa}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l181 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1340 0 0 {name=MOd3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1340 0 0 {name=l182 lab=di}
C {devices/lab_pin.sym} 1580 1310 0 1 {name=l183 lab=vdda}
C {devices/lab_pin.sym} 1580 1340 0 1 {name=l184 lab=vdda}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l185 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -200 0 0 {name=MOd4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l186 lab=di}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l187 lab=dn}
C {devices/lab_pin.sym} 2100 -200 0 1 {name=l188 lab=vssa}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l189 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -60 0 0 {name=MOd5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -60 0 0 {name=l190 lab=vdda}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=l191 lab=dt}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l192 lab=vssa}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l193 lab=qd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 80 0 0 {name=MOd6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 80 0 0 {name=l194 lab=vssa}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l195 lab=qd}
C {devices/lab_pin.sym} 2100 80 0 1 {name=l196 lab=vdda}
C {devices/lab_pin.sym} 2100 110 0 1 {name=l197 lab=dt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 220 0 0 {name=MOd7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l198 lab=dt}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l199 lab=vdda}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l200 lab=vdda}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l201 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 360 0 0 {name=MOd8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 360 0 0 {name=l202 lab=dt}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l203 lab=dnb}
C {devices/lab_pin.sym} 2100 360 0 1 {name=l204 lab=vssa}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l205 lab=vssa}
C {devices/capa.sym} 2080 500 0 0 {name=Cd1 m=1 value=4f}
C {devices/lab_pin.sym} 2080 470 0 1 {name=l206 lab=dn}
C {devices/lab_pin.sym} 2080 530 0 1 {name=l207 lab=vssa}
C {devices/capa.sym} 2080 640 0 0 {name=Cd2 m=1 value=4f}
C {devices/lab_pin.sym} 2080 610 0 1 {name=l208 lab=dnb}
C {devices/lab_pin.sym} 2080 670 0 1 {name=l209 lab=vssa}
C {devices/capa.sym} 2080 780 0 0 {name=CR m=1 value=2f}
C {devices/lab_pin.sym} 2080 750 0 1 {name=l210 lab=rst}
C {devices/lab_pin.sym} 2080 810 0 1 {name=l211 lab=vssa}
T {wire load estimate, rst spans both flops} 2210 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=Muk1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l212 lab=qu}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l213 lab=vdda}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l214 lab=vdda}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l215 lab=yu}
T {keeper of y: holds the flop's state for a whole reference period at 125 C; minimum width and 0.5 um long,} 2730 -210 0 0 0.2 0.2 {}
T {so the evaluate stack and Mu5 overpower it (about 10 ps on the pulse)} 2730 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -60 0 0 {name=Muk2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -60 0 0 {name=l216 lab=qu}
C {devices/lab_pin.sym} 2620 -90 0 1 {name=l217 lab=yu}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l218 lab=vssa}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l219 lab=vssa}
T {keeper pull-down: holds y low while q is high; same minimum size, Mu5 (2 um) overpowers it at the reset} 2730 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 80 0 0 {name=Mdk1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 80 0 0 {name=l220 lab=qd}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l221 lab=vdda}
C {devices/lab_pin.sym} 2620 80 0 1 {name=l222 lab=vdda}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l223 lab=yd}
T {keeper of yd, sized as Muk1 and Muk2} 2730 70 0 0 0.2 0.2 {}
T {keeper pull-down of yd, sized as Muk2: Md5 overpowers it at the reset} 2730 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 220 0 0 {name=Mdk2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l224 lab=qd}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l225 lab=yd}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l226 lab=vssa}
C {devices/lab_pin.sym} 2620 250 0 1 {name=l227 lab=vssa}
