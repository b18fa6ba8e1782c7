v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=fin}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=modin}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=p}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=fout}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=modout}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
T {Vaucher 2/3 cell of three TSPC flops clocked by fin; each first stage is a clocked NAND, so x = NAND of the inputs at the edge} -400 -620 0 0 0.25 0.25 {}
T {a: a' = nor(a, b), fout = a; b: b' = a.modin.p swallows one fin period; m: m' = a.modin, modout one fin period wide} -400 -590 0 0 0.25 0.25 {}
T {p is read at the fin edge where a = 1 and modin = 1, the same edge that raises modout} -400 -560 0 0 0.25 0.25 {}
T {Junction areas: the kit MOS subcircuit computes as/ad/ps/pd from w, l and ng (pre_layout=1)} -400 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Ma1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {toggle flop a, nand(xa, xb) first stage} 45 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Ma2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Ma3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Ma4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Ma5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Ma6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {precharge} 1545 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Ma7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=ja}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Ma8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=ja}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Ma9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 1 {name=l33 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 20 220 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 250 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {output stage, loaded by the fout inverter} 45 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Ma10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l37 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 250 0 0 {name=l38 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 320 280 0 1 {name=l39 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 320 250 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Ma11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l41 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 580 250 0 0 {name=l42 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 620 280 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 250 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=Ma12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 280 0 1 {name=l45 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 880 250 0 0 {name=l46 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 920 220 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 250 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {fout drives the next cell's clock and the b, m first stages, about 25 fF} 945 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Ma13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l49 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l50 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l53 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l54 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {swallow flop b, nand(a, modin, p) first stage; fast pull-up closes the modin race} 1545 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=Mb2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l57 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l58 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l59 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=Mb3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l61 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l62 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l63 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mb4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l65 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} -20 500 0 0 {name=l66 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 20 500 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mb5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l69 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 280 500 0 0 {name=l70 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 320 530 0 1 {name=l71 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 320 500 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {three in series, wider} 345 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mb6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l73 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 580 500 0 0 {name=l74 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 620 530 0 1 {name=l75 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 620 500 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mb7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l77 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 880 500 0 0 {name=l78 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 920 530 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 500 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=Mb8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l81 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l82 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Mb9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l85 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l86 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l87 sig_type=std_logic lab=jb}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Mb10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l89 sig_type=std_logic lab=jb}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l90 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=Mb11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l93 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l94 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mb12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l97 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -20 750 0 0 {name=l98 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 20 780 0 1 {name=l99 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 750 0 1 {name=l100 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Mb13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l101 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 750 0 0 {name=l102 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 320 780 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 750 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Mm1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 780 0 1 {name=l105 sig_type=std_logic lab=um}
C {devices/lab_pin.sym} 580 750 0 0 {name=l106 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 620 720 0 1 {name=l107 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 750 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {modulus flop m, nand(a, modin) first stage} 645 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=Mm2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 780 0 1 {name=l109 sig_type=std_logic lab=n1m}
C {devices/lab_pin.sym} 880 750 0 0 {name=l110 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 920 720 0 1 {name=l111 sig_type=std_logic lab=um}
C {devices/lab_pin.sym} 920 750 0 1 {name=l112 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=Mm3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l113 sig_type=std_logic lab=n1m}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l114 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l115 sig_type=std_logic lab=um}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=Mm4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l117 sig_type=std_logic lab=n1m}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l118 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l119 sig_type=std_logic lab=km}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=Mm5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l121 sig_type=std_logic lab=km}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l122 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=Mm6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l125 sig_type=std_logic lab=n2m}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l126 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l128 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mm7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l129 sig_type=std_logic lab=n2m}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l130 sig_type=std_logic lab=n1m}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l131 sig_type=std_logic lab=jm}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mm8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l133 sig_type=std_logic lab=jm}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l134 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mm9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l137 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l138 sig_type=std_logic lab=n2m}
C {devices/lab_pin.sym} 620 970 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l140 sig_type=std_logic lab=vdda}
T {modout path is the critical one: m of the next cell into b here} 645 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Mm10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l141 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l142 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l143 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mm11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l145 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l146 sig_type=std_logic lab=n2m}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=Mm12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l149 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l150 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l152 sig_type=std_logic lab=vdda}
T {modout of the first cell is div, to pfd, bbpd and logic} 1545 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mm13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l153 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l154 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=Cw1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l157 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l158 sig_type=std_logic lab=vssa}
T {wire load estimate} 2145 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=Cw2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l159 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l160 sig_type=std_logic lab=vssa}
T {wire load estimate} 45 1290 0 0 0.15 0.15 {}
