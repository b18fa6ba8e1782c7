Rudnel PFD, pump, bias and loop filter: locked ripple, reference spur, preset hold

.include sg13g2_stdcell.spice
.include spice/coil.spice

* skew: div after ref; dref: div period less ref period; clk, loopon, gainon: clocks and oscillators on
* en: PFD enable; pr1 pr0: preset code after 0.6 ns (the preset holds the filter for the operating point)
.param skew=0 dref=0 clk=1 loopon=0 gainon=0 en=1 pr1=0 pr0=0 kv=0.55
.param tref=8n

vsupply vdda 0 {vdd}
vground vssa 0 0

* clocks: 100 ps edges, then two kit inverters, as the receiver and DTC hand them on
vrefsrc refsrc vssa pulse(0 {vdd*clk} 1n 100p 100p {tref/2-100p} {tref})
vdivsrc divsrc vssa pulse(0 {vdd*clk} {1n+skew} 100p 100p {(tref+dref)/2-100p} {tref+dref})
xrefinv1 refb refsrc vdda vssa sg13g2_inv_2
xrefinv2 ref refb vdda vssa sg13g2_inv_2
xdivinv1 divb divsrc vdda vssa sg13g2_inv_2
xdivinv2 div divb vdda vssa sg13g2_inv_2
* bang-bang detector inputs on ref and div, estimate
cbbref ref vssa 3f
cbbdiv div vssa 3f

* controls from logic outputs
venable enable vssa {en*vdd}
vpre0 pre0 vssa {pr0*vdd}
vpre1 pre1 vssa pwl(0 {vdd} 0.5n {vdd} 0.6n {pr1*vdd})

xbias vdda vssa vssa vdda iref vbp_vco ib_div2 vdda vssa bias
xdiv2load ib_div2 ib_div2 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1

xpfd ref div enable up upb dn dnb vdda vssa pfd
xpump up upb dn dnb iref v1 vdda vssa cp
* pump output to filter, wire load estimate
cwirev1 v1 vssa 5f
xfilter v1 vctrl pre0 pre1 vdda vssa lf

* the loop's oscillator loads vctrl unpowered: its varactors without a 3.6 GHz run through the
* long transients; band 0111, the middle
vloopsupply vddloop vssa {vdd*loopon}
xloopvco vctrl vddloop vddloop vddloop vssa vbp_vco loopp loopn vddloop vssa vco
xloopcoil loopp loopn vssa coil
cloopdivp loopp vssa 10f
cloopdivn loopn vssa 10f

* a second oscillator for the gain, powered only in the gain runs, vctrl from a source
vgainsupply vddgain vssa {vdd*gainon}
vgainctrl gainctrl vssa {kv}
xgainvco gainctrl vddgain vddgain vddgain vssa vbp_vco gainp gainn vddgain vssa vco
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp_vco vssa 10f
xgaincoil gainp gainn vssa coil
cgaindivp gainp vssa 10f
cgaindivn gainn vssa 10f

* start-up kick for the gain oscillator
.ic v(gainp)=0.52 v(gainn)=0.48

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* a: locked, ref and div at 125 MHz for 28 cycles, first at zero skew; the drift of C1 over the
* last 6 cycles gives the charge a cycle, and the skew that cancels it at the nominal 200 uA is
* the static offset a locked loop settles to, the second run's skew. The pump's cascode nodes fill
* from their idle levels over the first 6 cycles, and v1 then relaxes through R1 for about 20 more:
* until then C1 drifts by up to 1.5 fC a cycle more than the pump's net charge, so the window is
* cycles 22 to 28
tran 2p 225n 0 50p
meas tran c1start find v(xfilter.vc) at=176.9n
meas tran c1stop find v(xfilter.vc) at=224.9n
let offset = -30e-12 * (c1stop - c1start) / 6 / 200e-6
set offsetvalue = $&offset
echo "static offset estimate: $offsetvalue s"
wrdata pfdcp_locked_zero.txt v(vctrl) v(v1) v(up) v(dn) v(ref) v(div) v(xfilter.vc)
destroy all
alterparam skew = $offsetvalue
reset
tran 2p 225n 0 50p
wrdata pfdcp_locked_offset.txt v(vctrl) v(v1) v(up) v(dn) v(ref) v(div) v(xfilter.vc)
destroy all

* oscillator gain: middle band, vctrl 0.55 and 0.65 V
alterparam clk=0
alterparam loopon=0
alterparam gainon=1
foreach k 0.55 0.65
  alterparam kv=$k
  reset
  tran 5p 5n 2.5n 5p
  let vout = v(gainp) - v(gainn)
  wrdata pfdcp_gain_{$k}.txt vout
  destroy all
end

* b: PFD off, preset 0.6 V, ref and div 1 % apart for 2 us
alterparam clk=1
alterparam gainon=0
alterparam en=0
alterparam pr1=1
alterparam pr0=0
alterparam dref=80p
reset
tran 10p 2.002u 0 200p
wrdata pfdcp_preset.txt v(vctrl) v(v1) v(up) v(dn) v(ref) v(div)
rusage everything
.endc
.end
