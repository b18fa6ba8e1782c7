v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=v1}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=pre0}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=pre1}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vssa}
T {Third-order passive loop filter with preset ladder} -420 -280 0 0 0.3 0.3 {}
T {Junction areas and perimeters: the kit's MOS subcircuit computes them from w, l and ng (pre_layout=1).} -420 80 0 0 0.2 0.2 {}
T {C3 is 0.8 pF on vctrl in all: 0.49 pF drawn, 10 fF of wire and about 0.3 pF of the oscillator's varactors (an estimate until the oscillator is measured).} -420 110 0 0 0.2 0.2 {}
T {cap_cmim: 1.5 fF/um2 plus 40 aF/um of edge; one plate stays under the 5625 um2 limit.} -420 140 0 0 0.2 0.2 {}
T {Preset levels are ladder ratios, 0.375, 0.5 and 0.625 of vdda: 0.45, 0.6 and 0.75 V at 1.2 V, 0.57 V for code 10 at 1.14 V.} -420 170 0 0 0.2 0.2 {}
T {The ladder is sized for a few hundred ns of preset settling into 31.8 pF; leakage needs far less. The pump is off while preset.} -420 200 0 0 0.2 0.2 {}
T {Preset also switches the C1 plate (vc): otherwise C1 charges through R1, 350 ns a time constant.} -420 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1u l=45.0u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l0 lab=v1}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l1 lab=vc}
T {11.6 kohm keeps the crossover near the phase peak at ss, where the pump's pulsed gain is highest; 1 um wide like the bias resistor it tracks} 130 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=C1a model=cap_cmim w=70.66u l=70.66u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l2 lab=vc}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 lab=vssa}
T {C1 30 pF in four 7.5 pF plates (area limit 5625 um2)} 130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=C1b model=cap_cmim w=70.66u l=70.66u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 50 0 1 {name=l4 lab=vc}
C {devices/lab_pin.sym} 0 110 0 1 {name=l5 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1c model=cap_cmim w=70.66u l=70.66u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 1 {name=l6 lab=vc}
C {devices/lab_pin.sym} 0 250 0 1 {name=l7 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=C1d model=cap_cmim w=70.66u l=70.66u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 1 {name=l8 lab=vc}
C {devices/lab_pin.sym} 0 390 0 1 {name=l9 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C2 model=cap_cmim w=25.64u l=25.64u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 1 {name=l10 lab=v1}
C {devices/lab_pin.sym} 0 530 0 1 {name=l11 lab=vssa}
T {C2 1.0 pF less the wire} 130 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R3 w=1u l=31.84u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 610 0 1 {name=l12 lab=v1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l13 lab=vctrl}
T {8.3 kohm} 130 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C3 model=cap_cmim w=18.02u l=18.02u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 1 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 0 810 0 1 {name=l15 lab=vssa}
T {C3 0.8 pF less the varactor's 0.3 pF and the wire} 130 770 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 920 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 0 890 0 1 {name=l16 lab=v1}
C {devices/lab_pin.sym} 0 950 0 1 {name=l17 lab=vssa}
T {wire load estimate, pump to filter} 130 910 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1060 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l18 lab=vctrl}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l19 lab=vssa}
T {wire load estimate, filter to oscillator} 130 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l20 lab=pre0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l23 lab=p0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MI0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l24 lab=pre0}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l25 lab=p0b}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l27 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MI1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l28 lab=pre1}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l31 lab=p1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=MI1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l32 lab=pre1}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l33 lab=p1b}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l34 lab=vssa}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l35 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 80 0 0 {name=MS1pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 80 0 0 {name=l36 lab=pre1}
C {devices/lab_pin.sym} 540 50 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 540 80 0 1 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 540 110 0 1 {name=l39 lab=ms1m}
T {01: 0.45 V} 650 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MS1pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l40 lab=p0b}
C {devices/lab_pin.sym} 540 190 0 1 {name=l41 lab=ms1m}
C {devices/lab_pin.sym} 540 220 0 1 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 540 250 0 1 {name=l43 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MS1na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 360 0 0 {name=l44 lab=pre1}
C {devices/lab_pin.sym} 540 330 0 1 {name=l45 lab=s1}
C {devices/lab_pin.sym} 540 360 0 1 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 540 390 0 1 {name=l47 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MS1nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 500 0 0 {name=l48 lab=p0b}
C {devices/lab_pin.sym} 540 470 0 1 {name=l49 lab=s1}
C {devices/lab_pin.sym} 540 500 0 1 {name=l50 lab=vssa}
C {devices/lab_pin.sym} 540 530 0 1 {name=l51 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MI2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 640 0 0 {name=l52 lab=s1}
C {devices/lab_pin.sym} 540 610 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 540 640 0 1 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 540 670 0 1 {name=l55 lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MI2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 780 0 0 {name=l56 lab=s1}
C {devices/lab_pin.sym} 540 750 0 1 {name=l57 lab=s1b}
C {devices/lab_pin.sym} 540 780 0 1 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 540 810 0 1 {name=l59 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=MS2pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 920 0 0 {name=l60 lab=p1b}
C {devices/lab_pin.sym} 540 890 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 540 920 0 1 {name=l62 lab=vdda}
C {devices/lab_pin.sym} 540 950 0 1 {name=l63 lab=ms2m}
T {10: 0.6 V} 650 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=MS2pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l64 lab=pre0}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l65 lab=ms2m}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l66 lab=vdda}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l67 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MS2na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l68 lab=p1b}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l69 lab=s2}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l70 lab=vssa}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l71 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1340 0 0 {name=MS2nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l72 lab=pre0}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l73 lab=s2}
C {devices/lab_pin.sym} 540 1340 0 1 {name=l74 lab=vssa}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l75 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MI3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l76 lab=s2}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l78 lab=vdda}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l79 lab=s2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -60 0 0 {name=MI3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l80 lab=s2}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l81 lab=s2b}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l82 lab=vssa}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l83 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 80 0 0 {name=MS3pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l84 lab=p1b}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l86 lab=vdda}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l87 lab=ms3m}
T {11: 0.75 V} 1170 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MS3pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l88 lab=p0b}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l89 lab=ms3m}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l90 lab=vdda}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l91 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MS3na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l92 lab=p1b}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l93 lab=s3}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l94 lab=vssa}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l95 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 500 0 0 {name=MS3nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l96 lab=p0b}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l97 lab=s3}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l98 lab=vssa}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l99 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MI4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l100 lab=s3}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l101 lab=vdda}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l102 lab=vdda}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l103 lab=s3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MI4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l104 lab=s3}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l105 lab=s3b}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l106 lab=vssa}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l107 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 920 0 0 {name=MS0pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l108 lab=pre0}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l109 lab=vdda}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l110 lab=vdda}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l111 lab=ms0m}
T {00: released, ladder off} 1170 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=MS0pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l112 lab=pre1}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l113 lab=ms0m}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l114 lab=vdda}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l115 lab=offn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MS0na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l116 lab=pre0}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l117 lab=offn}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l118 lab=vssa}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l119 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1340 0 0 {name=MS0nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1340 0 0 {name=l120 lab=pre1}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l121 lab=offn}
C {devices/lab_pin.sym} 1060 1340 0 1 {name=l122 lab=vssa}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l123 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -200 0 0 {name=MI5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l124 lab=offn}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l126 lab=vdda}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l127 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -60 0 0 {name=MI5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l128 lab=offn}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l129 lab=on}
C {devices/lab_pin.sym} 1580 -60 0 1 {name=l130 lab=vssa}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l131 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 80 0 0 {name=MH l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l132 lab=offn}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l133 lab=vdda}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l134 lab=vdda}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l135 lab=lt}
T {ladder header; matches the footer so the taps stay ratios} 1690 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=RL0 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 190 0 1 {name=l136 lab=lt}
C {devices/lab_pin.sym} 1560 250 0 1 {name=l137 lab=la}
T {750 ohm unit; 200 uA while preset, none when released} 1690 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 360 0 0 {name=RL1 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l138 lab=la}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l139 lab=lb}
C {sg13g2_pr/rppd.sym} 1560 500 0 0 {name=RL2 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 470 0 1 {name=l140 lab=lb}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l141 lab=t75}
C {sg13g2_pr/rppd.sym} 1560 640 0 0 {name=RL3 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 610 0 1 {name=l142 lab=t75}
C {devices/lab_pin.sym} 1560 670 0 1 {name=l143 lab=t60}
C {sg13g2_pr/rppd.sym} 1560 780 0 0 {name=RL4 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l144 lab=t60}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l145 lab=t45}
C {sg13g2_pr/rppd.sym} 1560 920 0 0 {name=RL5 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 890 0 1 {name=l146 lab=t45}
C {devices/lab_pin.sym} 1560 950 0 1 {name=l147 lab=lc}
C {sg13g2_pr/rppd.sym} 1560 1060 0 0 {name=RL6 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l148 lab=lc}
C {devices/lab_pin.sym} 1560 1090 0 1 {name=l149 lab=ld}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=RL7 w=2u l=5.52u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l150 lab=ld}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l151 lab=lf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1340 0 0 {name=MF l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1340 0 0 {name=l152 lab=on}
C {devices/lab_pin.sym} 1580 1310 0 1 {name=l153 lab=lf}
C {devices/lab_pin.sym} 1580 1340 0 1 {name=l154 lab=vssa}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l155 lab=vssa}
T {ladder footer} 1690 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -200 0 0 {name=MT1n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l156 lab=s1}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l157 lab=t45}
C {devices/lab_pin.sym} 2100 -200 0 1 {name=l158 lab=vssa}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l159 lab=pb}
T {tap select carries the C1 charge} 2210 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -60 0 0 {name=MT1p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -60 0 0 {name=l160 lab=s1b}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=l161 lab=pb}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l162 lab=vdda}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l163 lab=t45}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 80 0 0 {name=MT2n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 80 0 0 {name=l164 lab=s2}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l165 lab=t60}
C {devices/lab_pin.sym} 2100 80 0 1 {name=l166 lab=vssa}
C {devices/lab_pin.sym} 2100 110 0 1 {name=l167 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 220 0 0 {name=MT2p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l168 lab=s2b}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l169 lab=pb}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l170 lab=vdda}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l171 lab=t60}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 360 0 0 {name=MT3n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 360 0 0 {name=l172 lab=s3}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l173 lab=t75}
C {devices/lab_pin.sym} 2100 360 0 1 {name=l174 lab=vssa}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l175 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 500 0 0 {name=MT3p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l176 lab=s3b}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l177 lab=pb}
C {devices/lab_pin.sym} 2100 500 0 1 {name=l178 lab=vdda}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l179 lab=t75}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 640 0 0 {name=MT4n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l180 lab=on}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l181 lab=pb}
C {devices/lab_pin.sym} 2100 640 0 1 {name=l182 lab=vssa}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l183 lab=vc}
T {presets C1 directly: no R1 C1 wait} 2210 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 780 0 0 {name=MT4p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 780 0 0 {name=l184 lab=offn}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l185 lab=vc}
C {devices/lab_pin.sym} 2100 780 0 1 {name=l186 lab=vdda}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l187 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 920 0 0 {name=MT5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l188 lab=on}
C {devices/lab_pin.sym} 2100 890 0 1 {name=l189 lab=pb}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l190 lab=vssa}
C {devices/lab_pin.sym} 2100 950 0 1 {name=l191 lab=v1}
T {small: leakage and injection on v1} 2210 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1060 0 0 {name=MT5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 1060 0 0 {name=l192 lab=offn}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l193 lab=v1}
C {devices/lab_pin.sym} 2100 1060 0 1 {name=l194 lab=vdda}
C {devices/lab_pin.sym} 2100 1090 0 1 {name=l195 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MT6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l196 lab=on}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l197 lab=pb}
C {devices/lab_pin.sym} 2100 1200 0 1 {name=l198 lab=vssa}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l199 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1340 0 0 {name=MT6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 1340 0 0 {name=l200 lab=offn}
C {devices/lab_pin.sym} 2100 1310 0 1 {name=l201 lab=vctrl}
C {devices/lab_pin.sym} 2100 1340 0 1 {name=l202 lab=vdda}
C {devices/lab_pin.sym} 2100 1370 0 1 {name=l203 lab=pb}
