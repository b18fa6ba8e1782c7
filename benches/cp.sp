Rudnel charge pump: up and down currents over the output range

* kit standard cells drive the switches, as the PFD's output inverters would
.include sg13g2_stdcell.spice

vsupply vdda 0 {vdd}
vground vssa 0 0

* bias at reset code 4 (icp2:0 = 100), enabled
xbias vdda vssa vssa vdda iref_b vbp_vco ib_div2 vdda vssa bias
* 0 V in the reference line: i(viref) is the current from the bias into the pump's iref pin
viref iref_b iref 0
* div2's input diode as the ib_div2 load
xdiv2load ib_div2 ib_div2 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* up and dn through two inverters each; vupin and vdnin are set in .control
vupin upin vssa 0
vdnin dnin vssa 0
xinvup1 upb upin vdda vssa sg13g2_inv_4
xinvup2 up upb vdda vssa sg13g2_inv_4
xinvdn1 dnb dnin vdda vssa sg13g2_inv_4
xinvdn2 dn dnb vdda vssa sg13g2_inv_4

xpump up upb dn dnb iref out vdda vssa cp

* the output held by a voltage source: i(vout) is the current the pump pushes into out
vout out vssa 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
op
let supply = v(vdda)
set supplyvolts = $&supply
let leak = i(vout)
echo "pump off, current into out at 0.6 V: $&leak A"
alter vupin dc = $supplyvolts
dc vout 0.35 0.85 0.005
let iup = i(vout)
let iin = i(viref)
wrdata cp_up.txt iup iin
alter vupin dc = 0
alter vdnin dc = $supplyvolts
dc vout 0.35 0.85 0.005
let idn = -i(vout)
let iin = i(viref)
wrdata cp_dn.txt idn iin
rusage everything
.endc
.end
