v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: self-biased high-swing cascode pump, gates at the sources} -400 -920 0 0 0.4 0.4 {}
T {Idn / Iup = (down stack / copy stack) x (PMOS reference / up stack): equal stacks, so iref's own leg drops out} -400 -880 0 0 0.25 0.25 {}
T {Off, each output stack's source is parked a threshold from the far rail, so the bottom device stops at once} -400 -855 0 0 0.25 0.25 {}
T {instead of draining out into its own source; the bias lines carry 3.7 pF each against the kick of the source swing} -400 -830 0 0 0.25 0.25 {}
T {Each park is driven from its own switch gate, never from the PFD complement: it closes only after its switch has opened,} -400 -780 0 0 0.25 0.25 {}
T {so both packets end at their switch edges (parks driven from upb and dn closed 31 and 16 ps before their switches opened: 32 ps of static offset at tt)} -400 -755 0 0 0.25 0.25 {}
T {At turn-on each park opens one gate after its switch closes, alike on both sides. upb and dn drive dummy inverters, so the PFD sees} -400 -730 0 0 0.25 0.25 {}
T {the same load on each output as on its complement} -400 -705 0 0 0.25 0.25 {}
T {MOS junction areas: left at 0, the kit computes them from w, l and ng (pre_layout=1)} -400 -805 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=iref}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCref l=0.5u w=25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=nsref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {reference cascode, 1/8 of a stack} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNBref l=1.5u w=37.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l6 sig_type=std_logic lab=nsref}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=ntref}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {reference bottom, 1/8 of a stack} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNSref l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l10 sig_type=std_logic lab=ntref}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {dummy gate, on} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPSref l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=ntref}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNHref l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=ntref}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {dummy park, off} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RN w=1u l=29u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l21 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 270 0 1 {name=l22 sig_type=std_logic lab=vbn}
T {7.5 kohm: bottom drain at 0.17 V} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 240 0 0 {name=MNCcopy0 l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 240 0 0 {name=l23 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 210 0 1 {name=l24 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 440 270 0 1 {name=l25 sig_type=std_logic lab=nscopy}
C {devices/lab_pin.sym} 440 240 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {copy of the down stack} 480 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=MNBcopy0 l=1.5u w=150u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 240 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 210 0 1 {name=l28 sig_type=std_logic lab=nscopy}
C {devices/lab_pin.sym} 860 270 0 1 {name=l29 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 860 240 0 1 {name=l30 sig_type=std_logic lab=vssa}
T {feeds the PMOS reference} 900 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 0 {name=MNScopy0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l32 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l33 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {dummy gate, on} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=MPScopy0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l37 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNHcopy0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 480 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 450 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 510 0 1 {name=l41 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 20 480 0 1 {name=l42 sig_type=std_logic lab=vssa}
T {dummy park, off} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MNCcopy1 l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 480 0 0 {name=l43 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 450 0 1 {name=l44 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 440 510 0 1 {name=l45 sig_type=std_logic lab=nscopy}
C {devices/lab_pin.sym} 440 480 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MNBcopy1 l=1.5u w=150u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 480 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 450 0 1 {name=l48 sig_type=std_logic lab=nscopy}
C {devices/lab_pin.sym} 860 510 0 1 {name=l49 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 860 480 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=MNScopy1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l52 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 480 0 0 {name=MPScopy1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l57 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNHcopy1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l59 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 690 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=ntcopy}
C {devices/lab_pin.sym} 20 720 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 720 0 0 {name=MPCref0 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 720 0 0 {name=l63 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 440 690 0 1 {name=l64 sig_type=std_logic lab=psref}
C {devices/lab_pin.sym} 440 750 0 1 {name=l65 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 720 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {PMOS reference, same as up} 480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=MPBref0 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 690 0 1 {name=l68 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 860 750 0 1 {name=l69 sig_type=std_logic lab=psref}
C {devices/lab_pin.sym} 860 720 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {W/L 400 for 0.15 V headroom} 900 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 720 0 0 {name=MPSref0 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l71 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l73 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {dummy gate, on} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=MNSref0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l76 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPHref0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 960 0 0 {name=l79 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 930 0 1 {name=l80 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 20 990 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 960 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {dummy park, off} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=MPCref1 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 960 0 0 {name=l83 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 440 930 0 1 {name=l84 sig_type=std_logic lab=psref}
C {devices/lab_pin.sym} 440 990 0 1 {name=l85 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 960 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=MPBref1 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 960 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 930 0 1 {name=l88 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 860 990 0 1 {name=l89 sig_type=std_logic lab=psref}
C {devices/lab_pin.sym} 860 960 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 960 0 0 {name=MPSref1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l91 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l93 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MNSref1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l96 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPHref1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l100 sig_type=std_logic lab=ptref}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 420 1200 0 0 {name=RP w=2u l=5.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l103 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l104 sig_type=std_logic lab=vcp}
T {745 ohm: bottom drain 0.15 V} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MNCdown0 l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l105 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l106 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l107 sig_type=std_logic lab=nsdown}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {down cascode} 900 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MNBdown0 l=1.5u w=150u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l109 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l110 sig_type=std_logic lab=nsdown}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l111 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l112 sig_type=std_logic lab=vssa}
T {WL 450 um2 for matching} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNSdown0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l113 sig_type=std_logic lab=dngate}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l114 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l115 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l116 sig_type=std_logic lab=vssa}
T {down gate at the source} 1740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPSdown0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l117 sig_type=std_logic lab=dnbgate}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l119 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1440 0 0 {name=MNHdown0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l121 sig_type=std_logic lab=dnbgate}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l122 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l123 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l124 sig_type=std_logic lab=vssa}
T {parks the source at vdda - Vth} 480 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=MNCdown1 l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l125 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l126 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l127 sig_type=std_logic lab=nsdown}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1440 0 0 {name=MNBdown1 l=1.5u w=150u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l129 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l130 sig_type=std_logic lab=nsdown}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l131 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 1280 1440 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1440 0 0 {name=MNSdown1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l133 sig_type=std_logic lab=dngate}
C {devices/lab_pin.sym} 1700 1410 0 1 {name=l134 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPSdown1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l137 sig_type=std_logic lab=dnbgate}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l139 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l140 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1680 0 0 {name=MNHdown1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l141 sig_type=std_logic lab=dnbgate}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l142 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 1710 0 1 {name=l143 sig_type=std_logic lab=ntdown}
C {devices/lab_pin.sym} 440 1680 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1680 0 0 {name=MPCup0 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l145 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l146 sig_type=std_logic lab=psup}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l147 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l148 sig_type=std_logic lab=vdda}
T {up cascode} 900 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1680 0 0 {name=MPBup0 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1680 0 0 {name=l149 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l150 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l151 sig_type=std_logic lab=psup}
C {devices/lab_pin.sym} 1280 1680 0 1 {name=l152 sig_type=std_logic lab=vdda}
T {WL 200 um2 for matching} 1320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1680 0 0 {name=MPSup0 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l153 sig_type=std_logic lab=upbgate}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l154 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l155 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 1700 1680 0 1 {name=l156 sig_type=std_logic lab=vdda}
T {up gate at the source} 1740 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MNSup0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l157 sig_type=std_logic lab=upgate}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l158 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1920 0 0 {name=MPHup0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l161 sig_type=std_logic lab=upgate}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l162 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l164 sig_type=std_logic lab=vdda}
T {parks the source at |Vth|} 480 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1920 0 0 {name=MPCup1 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l165 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l166 sig_type=std_logic lab=psup}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l167 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1920 0 0 {name=MPBup1 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l169 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l170 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l171 sig_type=std_logic lab=psup}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1920 0 0 {name=MPSup1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l173 sig_type=std_logic lab=upbgate}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l174 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l175 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MNSup1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l177 sig_type=std_logic lab=upgate}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l178 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l179 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2160 0 0 {name=MPHup1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 2160 0 0 {name=l181 sig_type=std_logic lab=upgate}
C {devices/lab_pin.sym} 440 2130 0 1 {name=l182 sig_type=std_logic lab=ptup}
C {devices/lab_pin.sym} 440 2190 0 1 {name=l183 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 2160 0 1 {name=l184 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2160 0 0 {name=MDP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l185 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l186 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 2190 0 1 {name=l187 sig_type=std_logic lab=dngate}
C {devices/lab_pin.sym} 860 2160 0 1 {name=l188 sig_type=std_logic lab=vdda}
T {down switch gate from dnb} 900 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2160 0 0 {name=MDN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 2160 0 0 {name=l189 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l190 sig_type=std_logic lab=dngate}
C {devices/lab_pin.sym} 1280 2190 0 1 {name=l191 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 2160 0 1 {name=l192 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2160 0 0 {name=MDP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 2160 0 0 {name=l193 sig_type=std_logic lab=dngate}
C {devices/lab_pin.sym} 1700 2130 0 1 {name=l194 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 2190 0 1 {name=l195 sig_type=std_logic lab=dnbgate}
C {devices/lab_pin.sym} 1700 2160 0 1 {name=l196 sig_type=std_logic lab=vdda}
T {park and PMOS half from the switch gate: the park closes 46 ps after the switch opens (tt; 33-63 ps over corners)} 1740 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l197 sig_type=std_logic lab=dngate}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l198 sig_type=std_logic lab=dnbgate}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l199 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=MDP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l201 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l202 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l203 sig_type=std_logic lab=upbgate}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {up switch gate from up} 480 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MDN3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l205 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l206 sig_type=std_logic lab=upbgate}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l208 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2400 0 0 {name=MDP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l209 sig_type=std_logic lab=upbgate}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l210 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l211 sig_type=std_logic lab=upgate}
C {devices/lab_pin.sym} 1280 2400 0 1 {name=l212 sig_type=std_logic lab=vdda}
T {park and NMOS half from the switch gate; 4 um pull-down for 32 um of gates: the park closes 50 ps after the switch opens (tt), as the down one} 1320 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=MDN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l213 sig_type=std_logic lab=upbgate}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l214 sig_type=std_logic lab=upgate}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l215 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 2400 0 1 {name=l216 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=CBN1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2610 0 1 {name=l217 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l218 sig_type=std_logic lab=vssa}
T {holds vbn against the gate kick: 3.75 pF as four 25 x 25 um plates (the kit's generator draws 30 um at most)} 60 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2640 0 0 {name=CBP1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2610 0 1 {name=l219 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l220 sig_type=std_logic lab=vbp}
T {holds vbp against the gate kick: four 25 x 25 um plates, as vbn} 480 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MDP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l221 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l222 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l223 sig_type=std_logic lab=upbdummy}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l224 sig_type=std_logic lab=vdda}
T {dummy: upb loaded as up} 60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2880 0 0 {name=MDN5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 2880 0 0 {name=l225 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 440 2850 0 1 {name=l226 sig_type=std_logic lab=upbdummy}
C {devices/lab_pin.sym} 440 2910 0 1 {name=l227 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 440 2880 0 1 {name=l228 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2880 0 0 {name=MDP6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l229 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 860 2850 0 1 {name=l230 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 2910 0 1 {name=l231 sig_type=std_logic lab=dndummy}
C {devices/lab_pin.sym} 860 2880 0 1 {name=l232 sig_type=std_logic lab=vdda}
T {dummy: 6/3 um loads dn as the switch driver loads dnb (its output swings freely, so it is smaller)} 900 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2880 0 0 {name=MDN6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 2880 0 0 {name=l233 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1280 2850 0 1 {name=l234 sig_type=std_logic lab=dndummy}
C {devices/lab_pin.sym} 1280 2910 0 1 {name=l235 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 2880 0 1 {name=l236 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 3100 0 0 {name=CBN2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3070 0 1 {name=l300 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 3130 0 1 {name=l301 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 3100 0 0 {name=CBP2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 0 1 {name=l302 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 3130 0 1 {name=l303 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 0 3260 0 0 {name=CBN3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l304 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 3290 0 1 {name=l305 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 3260 0 0 {name=CBP3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l306 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 3290 0 1 {name=l307 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 0 3420 0 0 {name=CBN4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3390 0 1 {name=l308 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 3450 0 1 {name=l309 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 3420 0 0 {name=CBP4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3390 0 1 {name=l310 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 3450 0 1 {name=l311 sig_type=std_logic lab=vbp}
