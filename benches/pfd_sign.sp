Rudnel PFD and pump: sign of the net charge with div from the 14/15 divider, div 1-3 ns either side of refd
.include spice/mmd.spice

* supplies
vsupply vdda 0 {vdd}
vground vssa 0 0

* ck2 at 1.75 GHz, 14 x 125 MHz, so that the divider at 14 makes div at exactly 125 MHz: 40 ps
* edges behind 50 ohm into an output buffer, as div2's converter hands it on (model_div.sp); the
* buffer inverts, so the source's falling edge makes ck2 rise. 12 fF of wire as in the top.
.param tck={8n/14}
vclock clock vssa pwl(0 {vdd} {tck/2-40p} {vdd} {tck/2} 0 {tck-40p} 0 {tck} {vdd}) r=0
rclock clock clockin 50
xck2buf clockin ck2 vdda vssa obuf
cwck2 ck2 vssa 12f
* output buffer and counter inputs, estimate
cinck2 ck2 vssa 12f

* the divider at 14, mod from a logic level; div loaded by the PFD, the BBPD and the wire
rmod mod vssa 1k
xmmd ck2 mod div vdda vssa mmd
cwdiv div vssa 15f
xbbpd div refd late vdda vssa bbpd

* Start state of the divider: with ck2 static the 2/3 cells' clocked third stages hang on leakage
* alone and the operating point fails at ss (mmd.sp). They are pinned for the operating point only
* and run free from t = 0. From this state div first rises 8.7 ns in at tt (8.9 ss, 8.6 ff).
.ic v(xmmd.x0.xa)=0 v(xmmd.x0.xb)=0 v(xmmd.x0.xm)=0 v(xmmd.x1.xa)=0 v(xmmd.x1.xb)=0 v(xmmd.x1.xm)=0
.ic v(xmmd.x2.xa)=0 v(xmmd.x2.xb)=0 v(xmmd.x2.xm)=0

* refd: 125 MHz, 50 % duty, 100 ps edges behind 50 ohm into the output buffer, as pfd.sp drives
* it. Three more buffers ahead of the last one make refd's path about as slow as div's (ck2's
* buffer, the first 2/3 cell and two buffers): both then move together over the corners, and the skew at
* the pins stays within the post script's 50 ps of the intended one. Four buffers do not invert,
* so the source idles low and its rising edge makes refd rise.
* Cycle k's refd rises at the pins at tdiv + 8k ns - skew, where tdiv is div's first rising edge at
* the pins at tt and tref is the source-to-pin delay of refd's path at tt, both from trial runs;
* this deck then reads every skew at the pins within 0.5 ps at tt and 17 ps at ss and ff. Each
* skew holds for five cycles: the first follows the step, the other four are integrated
* (pfd_sign_post.py). The pump and its bias are still settling from the start in the first
* segment: at tt its four counted cycles read about -585, -545, -519 and -496 fC (CI rehearsal of
* 57812ae), the later segments' four within 5 % of each other (the sign holds in every cycle).
.param tdiv=8.705n tref=0.49n
.func r(k, skew) {tdiv - tref + k*8n - skew}
vrefsrc refsrc vssa pwl(0 0
* div 3 ns early: cycles 0 to 4
+ {r(0,-3n)-50p} 0 {r(0,-3n)+50p} {vdd} {r(0,-3n)+3.95n} {vdd} {r(0,-3n)+4.05n} 0
+ {r(1,-3n)-50p} 0 {r(1,-3n)+50p} {vdd} {r(1,-3n)+3.95n} {vdd} {r(1,-3n)+4.05n} 0
+ {r(2,-3n)-50p} 0 {r(2,-3n)+50p} {vdd} {r(2,-3n)+3.95n} {vdd} {r(2,-3n)+4.05n} 0
+ {r(3,-3n)-50p} 0 {r(3,-3n)+50p} {vdd} {r(3,-3n)+3.95n} {vdd} {r(3,-3n)+4.05n} 0
+ {r(4,-3n)-50p} 0 {r(4,-3n)+50p} {vdd} {r(4,-3n)+3.95n} {vdd} {r(4,-3n)+4.05n} 0
* div 2 ns early: cycles 5 to 9
+ {r(5,-2n)-50p} 0 {r(5,-2n)+50p} {vdd} {r(5,-2n)+3.95n} {vdd} {r(5,-2n)+4.05n} 0
+ {r(6,-2n)-50p} 0 {r(6,-2n)+50p} {vdd} {r(6,-2n)+3.95n} {vdd} {r(6,-2n)+4.05n} 0
+ {r(7,-2n)-50p} 0 {r(7,-2n)+50p} {vdd} {r(7,-2n)+3.95n} {vdd} {r(7,-2n)+4.05n} 0
+ {r(8,-2n)-50p} 0 {r(8,-2n)+50p} {vdd} {r(8,-2n)+3.95n} {vdd} {r(8,-2n)+4.05n} 0
+ {r(9,-2n)-50p} 0 {r(9,-2n)+50p} {vdd} {r(9,-2n)+3.95n} {vdd} {r(9,-2n)+4.05n} 0
* div 1 ns early: cycles 10 to 14
+ {r(10,-1n)-50p} 0 {r(10,-1n)+50p} {vdd} {r(10,-1n)+3.95n} {vdd} {r(10,-1n)+4.05n} 0
+ {r(11,-1n)-50p} 0 {r(11,-1n)+50p} {vdd} {r(11,-1n)+3.95n} {vdd} {r(11,-1n)+4.05n} 0
+ {r(12,-1n)-50p} 0 {r(12,-1n)+50p} {vdd} {r(12,-1n)+3.95n} {vdd} {r(12,-1n)+4.05n} 0
+ {r(13,-1n)-50p} 0 {r(13,-1n)+50p} {vdd} {r(13,-1n)+3.95n} {vdd} {r(13,-1n)+4.05n} 0
+ {r(14,-1n)-50p} 0 {r(14,-1n)+50p} {vdd} {r(14,-1n)+3.95n} {vdd} {r(14,-1n)+4.05n} 0
* div 1 ns late: cycles 15 to 19
+ {r(15,1n)-50p} 0 {r(15,1n)+50p} {vdd} {r(15,1n)+3.95n} {vdd} {r(15,1n)+4.05n} 0
+ {r(16,1n)-50p} 0 {r(16,1n)+50p} {vdd} {r(16,1n)+3.95n} {vdd} {r(16,1n)+4.05n} 0
+ {r(17,1n)-50p} 0 {r(17,1n)+50p} {vdd} {r(17,1n)+3.95n} {vdd} {r(17,1n)+4.05n} 0
+ {r(18,1n)-50p} 0 {r(18,1n)+50p} {vdd} {r(18,1n)+3.95n} {vdd} {r(18,1n)+4.05n} 0
+ {r(19,1n)-50p} 0 {r(19,1n)+50p} {vdd} {r(19,1n)+3.95n} {vdd} {r(19,1n)+4.05n} 0
* div 2 ns late: cycles 20 to 24
+ {r(20,2n)-50p} 0 {r(20,2n)+50p} {vdd} {r(20,2n)+3.95n} {vdd} {r(20,2n)+4.05n} 0
+ {r(21,2n)-50p} 0 {r(21,2n)+50p} {vdd} {r(21,2n)+3.95n} {vdd} {r(21,2n)+4.05n} 0
+ {r(22,2n)-50p} 0 {r(22,2n)+50p} {vdd} {r(22,2n)+3.95n} {vdd} {r(22,2n)+4.05n} 0
+ {r(23,2n)-50p} 0 {r(23,2n)+50p} {vdd} {r(23,2n)+3.95n} {vdd} {r(23,2n)+4.05n} 0
+ {r(24,2n)-50p} 0 {r(24,2n)+50p} {vdd} {r(24,2n)+3.95n} {vdd} {r(24,2n)+4.05n} 0
* div 3 ns late: cycles 25 to 29
+ {r(25,3n)-50p} 0 {r(25,3n)+50p} {vdd} {r(25,3n)+3.95n} {vdd} {r(25,3n)+4.05n} 0
+ {r(26,3n)-50p} 0 {r(26,3n)+50p} {vdd} {r(26,3n)+3.95n} {vdd} {r(26,3n)+4.05n} 0
+ {r(27,3n)-50p} 0 {r(27,3n)+50p} {vdd} {r(27,3n)+3.95n} {vdd} {r(27,3n)+4.05n} 0
+ {r(28,3n)-50p} 0 {r(28,3n)+50p} {vdd} {r(28,3n)+3.95n} {vdd} {r(28,3n)+4.05n} 0
+ {r(29,3n)-50p} 0 {r(29,3n)+50p} {vdd} {r(29,3n)+3.95n} {vdd} {r(29,3n)+4.05n} 0
+ )
rref refsrc refin 50
xref1 refin ref1 vdda vssa obuf
xref2 ref1 ref2 vdda vssa obuf
xref3 ref2 ref3 vdda vssa obuf
xrefbuf ref3 refd vdda vssa obuf
cwrefd refd vssa 8f

* the PFD, enable from a logic output, and wire loads as in the top
ren pfd_en vdda 1k
xpfd refd div pfd_en up upb dn dnb vdda vssa pfd
cwup up vssa 3f
cwupb upb vssa 3f
cwdn dn vssa 3f
cwdnb dnb vssa 3f

* the pump and its bias as in the top, icp code 4 and enable from logic outputs
ricp2 icp2 vdda 1k
ricp1 icp1 vssa 1k
ricp0 icp0 vssa 1k
rbias_en bias_en vdda 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda vssa bias
* div2's diode input, as load of ib_div2
xdiv2diode ib_div2 ib_div2 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcp up upb dn dnb iref_cp v1 vdda vssa cp

* The filter's 30 pF holds v1 within a cycle; a source holds it here, and i(vhold) is the
* current the pump pushes into v1 (positive raises vctrl). The net charge a cycle is its integral.
vhold v1 vssa 0.6

* A 20 ps maximum step. ck2's edges take 23-40 ps (20-80 %, ff to ss) and the truncation-error
* control shortens the step on them; the cap bounds the steps between edges (14 ps on average here).
* In 30 ns trials of this circuit at tt, a 5 ps cap moved div's edges by 3 ps and the charge by
* 0.8 fC for 2.3 times the CPU, and 25, 30 and 40 ps caps took within 3 % of the 20 ps cap's CPU
* (fewer points, but 4.0 to 5.0 Newton iterations a point against 3.8).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(refd) v(div) i(vhold)
tran 1p 245n 0 20p
wrdata pfd_sign_waves.txt v(refd) v(div) i(vhold)
rusage everything
.endc
.end
