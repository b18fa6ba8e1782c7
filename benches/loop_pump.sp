Rudnel loop fit: pump currents over the output, for the model's phase step
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xdiv2diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* switch drives as the PFD's output inverters give them
vupin upin 0 0
vdnin dnin 0 0
xinvup1 upb upin vdda 0 sg13g2_inv_4
xinvup2 up upb vdda 0 sg13g2_inv_4
xinvdn1 dnb dnin vdda 0 sg13g2_inv_4
xinvdn2 dn dnb vdda 0 sg13g2_inv_4
xcp up upb dn dnb iref_cp out vdda 0 cp
vout out 0 0.6

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdda)
set supplyvolts = $&supply
let leak = i(vout)
echo "pump off: $&leak A into out at 0.6 V"
alter vupin dc = $supplyvolts
dc vout 0.3 0.9 0.01
let iup = i(vout)
wrdata @NAME@_up.txt iup
alter vupin dc = 0
alter vdnin dc = $supplyvolts
dc vout 0.3 0.9 0.01
let idn = -i(vout)
wrdata @NAME@_dn.txt idn
rusage
.endc
.end
