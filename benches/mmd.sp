Rudnel mmd bench: oscillator stand-in -> div2 -> ck2 -> mmd and obuf; mod from a div-clocked pattern
.include spice/mmd.spice

.param fin=3.6e9 amp=0.4

* supplies, one a block so that each block's power reads apart
vdiv2 vd_div2 0 {vdd}
vmmd vd_mmd 0 {vdd}
vobuf vd_obuf 0 {vdd}
vrest vdda 0 {vdd}
vss vssa 0 0

* oscillator stand-in: tank swing behind its parallel resistance (Q 10, 1.5 nH, 340 ohm)
vtp tp 0 dc 0.6 sin(0.6 {amp} {fin} 0 0 0)
vtn tn 0 dc 0.6 sin(0.6 {amp} {fin} 0 0 180)
xrtp tp inp vssa rppd w=1u l=1.3u m=1 b=0
xrtn tn inn vssa rppd w=1u l=1.3u m=1 b=0
xctp inp vssa cap_cmim w=3u l=3u m=1
xctn inn vssa cap_cmim w=3u l=3u m=1

* bias cell as in the top: enable and icp code 4 from logic outputs, and the pump's reference
* leg on iref_cp, with the pump off and its filter preset to 0.6 V
rbias_en bias_en vdda 1k
ricp2 icp2 vdda 1k
ricp1 icp1 vssa 1k
ricp0 icp0 vssa 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib vdda vssa bias
rup up vssa 1k
rupb upb vdda 1k
rdn dn vssa 1k
rdnb dnb vdda 1k
xcp up upb dn dnb iref_cp v1 vdda vssa cp
rpre1 pre1 vdda 1k
rpre0 pre0 vssa 1k
xlf v1 vctrl pre0 pre1 vdda vssa lf

xdiv2 inp inn ib ck2 vd_div2 vssa div2
xmmd ck2 mod div vd_mmd vssa mmd
* Start state of the divider's dynamic nodes. With the stand-in at rest (both sides at 0.6 V) div2's
* latches sit balanced and its self-biased output stage parks ck2 at its trip point, so the 2/3
* cells' clocked third stages (xa, xb, xm) are held by off-device leakage alone. At ss, -40 C that
* leakage is too small for the operating point (gmin and source stepping fail; the NaN then shows
* up first at the bias cell's pnpMPA). These nodes are pinned for the operating point only and run
* free from t = 0; the counts are read after SETTLE, once ck2 has set every cell's state.
.ic v(xmmd.x0.xa)=0 v(xmmd.x0.xb)=0 v(xmmd.x0.xm)=0 v(xmmd.x1.xa)=0 v(xmmd.x1.xb)=0 v(xmmd.x1.xm)=0
.ic v(xmmd.x2.xa)=0 v(xmmd.x2.xb)=0 v(xmmd.x2.xm)=0
xobuf ck2 clk_out vd_obuf vssa obuf
xcout clk_out vssa cap_cmim w=11.5u l=11.5u m=1
* fcnt input (clock inverter, first retiming flop, clock gate), about 10 fF
xcfcnt ck2 vssa cap_cmim w=2.5u l=2.5u m=1

* div load: pfd, bbpd and the logic's clock pin, about 15 fF
xcdiv div vssa cap_cmim w=3u l=3u m=1

* accumulator stand-in: a five-flop ring clocked by div, pattern 0 1 0 0 1 (ratios 14 15 14 14 15),
* 150 ps clock-to-output like a standard-cell flop, 100 ps edges behind 1 kohm
aadc [div] [ddiv] adcdiv
.model adcdiv adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
ar1 r5 ddiv null null r1 nr1 ff0
ar2 r1 ddiv null null r2 nr2 ff1
ar3 r2 ddiv null null r3 nr3 ff0
ar4 r3 ddiv null null r4 nr4 ff0
ar5 r4 ddiv null null r5 nr5 ff1
.model ff0 d_dff(clk_delay=150e-12 set_delay=150e-12 reset_delay=150e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model ff1 d_dff(clk_delay=150e-12 set_delay=150e-12 reset_delay=150e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
adac [r1] [moddrv] dacmod
.model dacmod dac_bridge(out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)
xrmod moddrv mod vssa rppd w=0.5u l=1.9u m=1 b=0
xcmod mod vssa cap_cmim w=2u l=2u m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 5p 62n 4n
wrdata mmd_3g6.txt v(inp) v(inn) v(xdiv2.sp) v(xdiv2.sn) v(ck2) v(div) v(mod) v(clk_out) i(vdiv2) i(vmmd) i(vobuf)
alterparam fin=4.2e9
reset
tran 5p 54n 4n
wrdata mmd_4g2.txt v(inp) v(inn) v(xdiv2.sp) v(xdiv2.sn) v(ck2) v(div) v(mod) v(clk_out) i(vdiv2) i(vmmd) i(vobuf)
rusage everything
.endc
.end
