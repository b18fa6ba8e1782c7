v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=vssa}
T {Complementary LC core; the coil sits outside, across outp and outn} -600 -120 0 0 0.2 0.2 {}
T {MOS junction areas: left at 0, the kit's subcircuit computes them from w, l and ng (pre_layout=1)} -600 -90 0 0 0.2 0.2 {}
T {Band bits: a set bit opens its switch and removes its capacitance, so frequency rises with the code} -600 -60 0 0 0.2 0.2 {}
T {Varactors: the kit's rfmode=1 nmos is the same four-terminal d g s b subcircuit with the RF model; s, d and b on vctrl} -600 -30 0 0 0.2 0.2 {}
T {Their gates are AC-coupled and biased from vrep, a flipped voltage follower one PMOS threshold above a bandgap-current drop on rppd: it tracks the varactor's threshold and does not follow vdda} -600 0 0 0 0.2 0.2 {}
T {The tail and the follower bias mirror the reference's PMOS gate (vbp), whose current is flat in supply and temperature} -600 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=640u ng=320 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbpf}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {160 x the reference's source, 1.8-2.1 mA; wide so it stays saturated with 0.3 V across it} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF w=0.5u l=30u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 lab=vbpf}
T {tail gate filter, 16k} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CF model=cap_cmim w=28u l=28u spiceprefix=X m=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l7 lab=vbpf}
C {devices/lab_pin.sym} 500 30 0 1 {name=l8 lab=vdda}
T {1.2 pF; with the tail's 2.6 pF gate, corner 2.6 MHz} 530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=tail}
T {wide: tail keeps 0.25 V at ss; well on tail} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 320 270 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=vssa}
T {tank common mode near 0.42 V} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 320 630 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 320 600 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MRQ l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l1000 lab=vdda}
C {devices/lab_pin.sym} 680 0 0 0 {name=l1001 lab=vbpf}
C {devices/lab_pin.sym} 720 30 0 1 {name=l1002 lab=vrn}
C {devices/lab_pin.sym} 720 0 0 1 {name=l1003 lab=vdda}
T {7 uA into RN; 2 um so it keeps its current as vdda moves} 740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MRN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l1004 lab=vrb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l1005 lab=vrb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l1006 lab=vssa}
C {devices/lab_pin.sym} 720 200 0 1 {name=l1007 lab=vssa}
T {diode for the follower's current sink} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MRX l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l1008 lab=vrx}
C {devices/lab_pin.sym} 680 400 0 0 {name=l1009 lab=vrb}
C {devices/lab_pin.sym} 720 430 0 1 {name=l1010 lab=vssa}
C {devices/lab_pin.sym} 720 400 0 1 {name=l1011 lab=vssa}
T {follower current, 7 uA} 740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MRP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l1012 lab=vrep}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l1013 lab=vrn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l1014 lab=vrx}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l1015 lab=vrep}
T {follower: vrep one PMOS threshold above vrn, so the varactors' overdrive holds over process and temperature} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MSH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l1016 lab=vrep}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l1017 lab=vrx}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l1018 lab=vssa}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l1019 lab=vssa}
T {shunt: sinks what the feed gives beyond the follower and the ladder} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MRF l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l1020 lab=vdda}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l1021 lab=vbpf}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l1022 lab=vrep}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l1023 lab=vdda}
T {feed, 65 uA; 55 mV from vdda still gives 20 uA at ss, -40 C, 1.14 V; the shunt takes the rest} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CX model=cap_cmim w=5u l=5u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l1024 lab=vrx}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l1025 lab=vssa}
T {follower loop compensation} 1830 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 450 0 0 {name=CR model=cap_cmim w=20u l=20u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1800 420 0 1 {name=l1026 lab=vrep}
C {devices/lab_pin.sym} 1800 480 0 1 {name=l1027 lab=vssa}
T {0.6 pF, keeps tank ripple off vrep} 1830 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 450 0 0 {name=CWr m=1 value=2f}
C {devices/lab_pin.sym} 2000 420 0 1 {name=l1028 lab=vrep}
C {devices/lab_pin.sym} 2000 480 0 1 {name=l1029 lab=vssa}
T {wire load estimate} 2030 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RLA w=0.5u l=63u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l37 lab=vrep}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l38 lab=vbl}
T {lower tap, 0.82 of vrep} 1030 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 550 0 0 {name=RLB w=0.5u l=297u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l39 lab=vbl}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l40 lab=vssa}
T {ladder bottom, 5 uA} 1030 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 450 0 0 {name=CL model=cap_cmim w=10u l=10u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l41 lab=vbl}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l42 lab=vssa}
T {tap decoupling} 1230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CVhp model=cap_cmim w=24.3u l=24.3u spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 0 930 0 1 {name=l44 lab=gvhp}
T {coupling, 5 x varactor} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MVhp l=0.5u w=26.4u ng=12 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l45 lab=vctrl}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l46 lab=gvhp}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l47 lab=vctrl}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l48 lab=vctrl}
T {varactor, upper tap} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 1100 0 0 {name=RVhp w=0.5u l=38u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 1070 0 1 {name=l49 lab=gvhp}
C {devices/lab_pin.sym} 150 1130 0 1 {name=l50 lab=vrep}
T {gate bias, 20k, 14 ns with CV} 180 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CVlp model=cap_cmim w=16.6u l=16.6u spiceprefix=X m=1}
C {devices/lab_pin.sym} 400 870 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 400 930 0 1 {name=l52 lab=gvlp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MVlp l=0.5u w=11u ng=5 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l53 lab=vctrl}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l54 lab=gvlp}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l55 lab=vctrl}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l56 lab=vctrl}
T {varactor, lower tap, 0.82 of vrep} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 1100 0 0 {name=RVlp w=0.5u l=38u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 1070 0 1 {name=l57 lab=gvlp}
C {devices/lab_pin.sym} 550 1130 0 1 {name=l58 lab=vbl}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CVhn model=cap_cmim w=24.3u l=24.3u spiceprefix=X m=1}
C {devices/lab_pin.sym} 800 870 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 800 930 0 1 {name=l60 lab=gvhn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MVhn l=0.5u w=26.4u ng=12 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l61 lab=vctrl}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l62 lab=gvhn}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l63 lab=vctrl}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l64 lab=vctrl}
C {sg13g2_pr/rppd.sym} 950 1100 0 0 {name=RVhn w=0.5u l=38u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 1070 0 1 {name=l65 lab=gvhn}
C {devices/lab_pin.sym} 950 1130 0 1 {name=l66 lab=vrep}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CVln model=cap_cmim w=16.6u l=16.6u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l68 lab=gvln}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MVln l=0.5u w=11u ng=5 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l70 lab=gvln}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l71 lab=vctrl}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l72 lab=vctrl}
C {sg13g2_pr/rppd.sym} 1350 1100 0 0 {name=RVln w=0.5u l=38u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 1070 0 1 {name=l73 lab=gvln}
C {devices/lab_pin.sym} 1350 1130 0 1 {name=l74 lab=vbl}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CB0p model=cap_cmim w=6u l=6u spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l75 lab=outp}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l76 lab=b0p}
T {bit 0: 1 unit} 30 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=CB0n model=cap_cmim w=6u l=6u spiceprefix=X m=1}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l77 lab=outn}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l78 lab=b0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1700 0 0 {name=MS0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1670 0 1 {name=l79 lab=b0p}
C {devices/lab_pin.sym} 130 1700 0 0 {name=l80 lab=c0}
C {devices/lab_pin.sym} 170 1730 0 1 {name=l81 lab=b0n}
C {devices/lab_pin.sym} 170 1700 0 1 {name=l82 lab=vssa}
T {series switch, 12u a unit, on for a clear bit} 190 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MD0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l83 lab=b0p}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l84 lab=c0}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l85 lab=vssa}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l86 lab=vssa}
T {sets switch dc} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MD0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l87 lab=b0n}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l88 lab=c0}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l89 lab=vssa}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l90 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RB0p w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l91 lab=b0p}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l92 lab=band0}
T {off switch held at vdda, 40k} 30 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2100 0 0 {name=RB0n w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2070 0 1 {name=l93 lab=b0n}
C {devices/lab_pin.sym} 300 2130 0 1 {name=l94 lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2300 0 0 {name=MI0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 2330 0 1 {name=l95 lab=c0}
C {devices/lab_pin.sym} 130 2300 0 0 {name=l96 lab=band0}
C {devices/lab_pin.sym} 170 2270 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 170 2300 0 1 {name=l98 lab=vdda}
T {bit inverter} 190 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2400 0 0 {name=MI0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 2370 0 1 {name=l99 lab=c0}
C {devices/lab_pin.sym} 130 2400 0 0 {name=l100 lab=band0}
C {devices/lab_pin.sym} 170 2430 0 1 {name=l101 lab=vssa}
C {devices/lab_pin.sym} 170 2400 0 1 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 1500 0 0 {name=CB1p model=cap_cmim w=6u l=12u spiceprefix=X m=1}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l103 lab=outp}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l104 lab=b1p}
T {bit 1: 2 units} 730 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CB1n model=cap_cmim w=6u l=12u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l105 lab=outn}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l106 lab=b1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1700 0 0 {name=MS1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 1670 0 1 {name=l107 lab=b1p}
C {devices/lab_pin.sym} 830 1700 0 0 {name=l108 lab=c1}
C {devices/lab_pin.sym} 870 1730 0 1 {name=l109 lab=b1n}
C {devices/lab_pin.sym} 870 1700 0 1 {name=l110 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1900 0 0 {name=MD1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l111 lab=b1p}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l112 lab=c1}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l113 lab=vssa}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l114 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=MD1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l115 lab=b1n}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l116 lab=c1}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l117 lab=vssa}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l118 lab=vssa}
C {sg13g2_pr/rppd.sym} 700 2100 0 0 {name=RB1p w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 2070 0 1 {name=l119 lab=b1p}
C {devices/lab_pin.sym} 700 2130 0 1 {name=l120 lab=band1}
C {sg13g2_pr/rppd.sym} 1000 2100 0 0 {name=RB1n w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2070 0 1 {name=l121 lab=b1n}
C {devices/lab_pin.sym} 1000 2130 0 1 {name=l122 lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 2300 0 0 {name=MI1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 2330 0 1 {name=l123 lab=c1}
C {devices/lab_pin.sym} 830 2300 0 0 {name=l124 lab=band1}
C {devices/lab_pin.sym} 870 2270 0 1 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 870 2300 0 1 {name=l126 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 2400 0 0 {name=MI1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 2370 0 1 {name=l127 lab=c1}
C {devices/lab_pin.sym} 830 2400 0 0 {name=l128 lab=band1}
C {devices/lab_pin.sym} 870 2430 0 1 {name=l129 lab=vssa}
C {devices/lab_pin.sym} 870 2400 0 1 {name=l130 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CB2p model=cap_cmim w=12u l=12u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l131 lab=outp}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l132 lab=b2p}
T {bit 2: 4 units} 1430 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1500 0 0 {name=CB2n model=cap_cmim w=12u l=12u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l133 lab=outn}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l134 lab=b2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1700 0 0 {name=MS2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 1670 0 1 {name=l135 lab=b2p}
C {devices/lab_pin.sym} 1530 1700 0 0 {name=l136 lab=c2}
C {devices/lab_pin.sym} 1570 1730 0 1 {name=l137 lab=b2n}
C {devices/lab_pin.sym} 1570 1700 0 1 {name=l138 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=MD2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1870 0 1 {name=l139 lab=b2p}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l140 lab=c2}
C {devices/lab_pin.sym} 1420 1930 0 1 {name=l141 lab=vssa}
C {devices/lab_pin.sym} 1420 1900 0 1 {name=l142 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1900 0 0 {name=MD2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1870 0 1 {name=l143 lab=b2n}
C {devices/lab_pin.sym} 1680 1900 0 0 {name=l144 lab=c2}
C {devices/lab_pin.sym} 1720 1930 0 1 {name=l145 lab=vssa}
C {devices/lab_pin.sym} 1720 1900 0 1 {name=l146 lab=vssa}
C {sg13g2_pr/rppd.sym} 1400 2100 0 0 {name=RB2p w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2070 0 1 {name=l147 lab=b2p}
C {devices/lab_pin.sym} 1400 2130 0 1 {name=l148 lab=band2}
C {sg13g2_pr/rppd.sym} 1700 2100 0 0 {name=RB2n w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2070 0 1 {name=l149 lab=b2n}
C {devices/lab_pin.sym} 1700 2130 0 1 {name=l150 lab=band2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 2300 0 0 {name=MI2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 2330 0 1 {name=l151 lab=c2}
C {devices/lab_pin.sym} 1530 2300 0 0 {name=l152 lab=band2}
C {devices/lab_pin.sym} 1570 2270 0 1 {name=l153 lab=vdda}
C {devices/lab_pin.sym} 1570 2300 0 1 {name=l154 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 2400 0 0 {name=MI2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 2370 0 1 {name=l155 lab=c2}
C {devices/lab_pin.sym} 1530 2400 0 0 {name=l156 lab=band2}
C {devices/lab_pin.sym} 1570 2430 0 1 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 1570 2400 0 1 {name=l158 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=CB3p model=cap_cmim w=12u l=24u spiceprefix=X m=1}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=l159 lab=outp}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l160 lab=b3p}
T {bit 3: 8 units} 2130 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=CB3n model=cap_cmim w=12u l=24u spiceprefix=X m=1}
C {devices/lab_pin.sym} 2400 1470 0 1 {name=l161 lab=outn}
C {devices/lab_pin.sym} 2400 1530 0 1 {name=l162 lab=b3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1700 0 0 {name=MS3 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 1670 0 1 {name=l163 lab=b3p}
C {devices/lab_pin.sym} 2230 1700 0 0 {name=l164 lab=c3}
C {devices/lab_pin.sym} 2270 1730 0 1 {name=l165 lab=b3n}
C {devices/lab_pin.sym} 2270 1700 0 1 {name=l166 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MD3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1870 0 1 {name=l167 lab=b3p}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l168 lab=c3}
C {devices/lab_pin.sym} 2120 1930 0 1 {name=l169 lab=vssa}
C {devices/lab_pin.sym} 2120 1900 0 1 {name=l170 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1900 0 0 {name=MD3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 1 {name=l171 lab=b3n}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l172 lab=c3}
C {devices/lab_pin.sym} 2420 1930 0 1 {name=l173 lab=vssa}
C {devices/lab_pin.sym} 2420 1900 0 1 {name=l174 lab=vssa}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=RB3p w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 2070 0 1 {name=l175 lab=b3p}
C {devices/lab_pin.sym} 2100 2130 0 1 {name=l176 lab=band3}
C {sg13g2_pr/rppd.sym} 2400 2100 0 0 {name=RB3n w=0.5u l=77u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 2070 0 1 {name=l177 lab=b3n}
C {devices/lab_pin.sym} 2400 2130 0 1 {name=l178 lab=band3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2300 0 0 {name=MI3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 2330 0 1 {name=l179 lab=c3}
C {devices/lab_pin.sym} 2230 2300 0 0 {name=l180 lab=band3}
C {devices/lab_pin.sym} 2270 2270 0 1 {name=l181 lab=vdda}
C {devices/lab_pin.sym} 2270 2300 0 1 {name=l182 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2400 0 0 {name=MI3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 2370 0 1 {name=l183 lab=c3}
C {devices/lab_pin.sym} 2230 2400 0 0 {name=l184 lab=band3}
C {devices/lab_pin.sym} 2270 2430 0 1 {name=l185 lab=vssa}
C {devices/lab_pin.sym} 2270 2400 0 1 {name=l186 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CXp model=cap_cmim w=30u l=30u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l187 lab=outp}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l188 lab=vssa}
T {sets the band centres} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CXn model=cap_cmim w=30u l=30u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l189 lab=outn}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l190 lab=vssa}
C {devices/capa.sym} 1700 0 0 0 {name=CWp m=1 value=5f}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l191 lab=outp}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l192 lab=vssa}
T {wire load estimate} 1730 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 0 0 0 {name=CWn m=1 value=5f}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l193 lab=outn}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l194 lab=vssa}
T {wire load estimate} 1930 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 0 0 0 {name=CWt m=1 value=3f}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l195 lab=tail}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l196 lab=vssa}
T {wire load estimate} 2130 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 0 0 0 {name=CWv m=1 value=3f}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l197 lab=vctrl}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l198 lab=vssa}
T {wire load estimate} 2330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MRQ2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l1000 lab=vdda}
C {devices/lab_pin.sym} 680 600 0 0 {name=l1001 lab=vbpf}
C {devices/lab_pin.sym} 720 630 0 1 {name=l1002 lab=vrb}
C {devices/lab_pin.sym} 720 600 0 1 {name=l1003 lab=vdda}
T {7 uA into MRN} 740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RN w=0.5u l=132u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l1004 lab=vrn}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l1005 lab=vssa}
T {69k: vrn = 0.45 V, a bandgap current on rppd, flat in process and temperature} 1030 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 150 0 0 {name=CN model=cap_cmim w=30u l=30u spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l1006 lab=vrn}
C {devices/lab_pin.sym} 1200 180 0 1 {name=l1007 lab=vssa}
T {1.3 pF: RN's noise rolls off at 1.6 MHz} 1230 90 0 0 0.2 0.2 {}
