Rudnel fcnt bench: 1.8 GHz ck2 from a clock driver, en high for 64 reference periods, bits held 1 us
.param fck=1.8e9

vd vdd_fcnt 0 {vdd}
vdrv vdda 0 {vdd}
vss vssa 0 0

* ck2 driver: the div2 output stage (6u/3u inverter) from a 60 ps edge behind 200 ohm
vck ckin 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
xrck ckin ckg_in vssa rppd w=1u l=0.5u m=1 b=0
xpd ck2 ckg_in vdda vdda sg13_lv_pmos w=6u l=0.13u ng=3 m=1
xnd ck2 ckg_in vssa vssa sg13_lv_nmos w=3u l=0.13u ng=2 m=1
* the other ck2 loads: mmd first cell, obuf input and the spine, about 40 fF
xcck ck2 vssa cap_cmim w=5u l=5u m=1

* logic stand-ins: clear, then the band search's 512 ns window (64 periods of 125 MHz, 921 or 922
* edges, sets q9), 200 ps edges behind 1 kohm. en then stays low for 1 us with ck2 running: the
* logic reads within a few reference periods, but 1 us is seven times the longest float of a bit
* while counting (q8 low for 256 edges, 142 ns) and lets every stored node reach its leakage level.
vclr clrdrv 0 pulse(0 {vdd} 0.5n 200p 200p 2n 2u)
xrclr clrdrv clr vssa rppd w=0.5u l=1.9u m=1 b=0
xcclr clr vssa cap_cmim w=2u l=2u m=1
ven endrv 0 pulse(0 {vdd} 4n 200p 200p {512n-200p} 2u)
xren endrv en vssa rppd w=0.5u l=1.9u m=1 b=0
xcen en vssa cap_cmim w=2u l=2u m=1

xfcnt ck2 en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd_fcnt vssa fcnt
* logic input pins and wire on each bit, about 5 fF
xcq0 q0 vssa cap_cmim w=1.8u l=1.8u m=1
xcq1 q1 vssa cap_cmim w=1.8u l=1.8u m=1
xcq2 q2 vssa cap_cmim w=1.8u l=1.8u m=1
xcq3 q3 vssa cap_cmim w=1.8u l=1.8u m=1
xcq4 q4 vssa cap_cmim w=1.8u l=1.8u m=1
xcq5 q5 vssa cap_cmim w=1.8u l=1.8u m=1
xcq6 q6 vssa cap_cmim w=1.8u l=1.8u m=1
xcq7 q7 vssa cap_cmim w=1.8u l=1.8u m=1
xcq8 q8 vssa cap_cmim w=1.8u l=1.8u m=1
xcq9 q9 vssa cap_cmim w=1.8u l=1.8u m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 20p 1537n
wrdata fcnt.txt v(ck2) v(en) v(clr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) i(vd) v(xfcnt.n1b0) v(xfcnt.n1b1) v(xfcnt.n1b2) v(xfcnt.n1b3) v(xfcnt.n1b4) v(xfcnt.n1b5) v(xfcnt.n1b6) v(xfcnt.n1b7) v(xfcnt.n1b8) v(xfcnt.n1b9) v(xfcnt.n2b0) v(xfcnt.n2b1) v(xfcnt.n2b2) v(xfcnt.n2b3) v(xfcnt.n2b4) v(xfcnt.n2b5) v(xfcnt.n2b6) v(xfcnt.n2b7) v(xfcnt.n2b8) v(xfcnt.n2b9)
rusage everything
.endc
.end
