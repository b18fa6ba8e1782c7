Rudnel loop fit: oscillator with its divide-by-2 as load, @WHAT@
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* static codes, as the logic's output cells hold them
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
* the pump's diode input, as load of iref_cp
xcpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

@BANDS@

@VCTRL_DRIVE@
xvco vctrl band0 band1 band2 band3 vbp_vco outp outn vdda 0 vco
xcoil outp outn 0 coil
* tank wire loads, as in the analog top (spice/rudnel.spice): 2 fF across the tank is 0.15 %
cwtank_p outp 0 4f
cwtank_n outn 0 4f
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp_vco 0 10f
xdiv2 outp outn ib_div2 ck2 vdda 0 div2
xobuf ck2 clk_out vdda 0 obuf
cout clk_out 0 200f
* mmd and counter clock inputs, load estimate
cck2 ck2 0 20f

* start of the tank: a kick, or the slow nodes of a warm-up run with the tank kicked about them
@TANK_IC@

.control
save v(outp) v(outn) v(vctrl) i(vctrl) v(xvco.vbpf) v(xvco.vrep) v(xvco.vbl) v(xvco.gvhp) v(xvco.gvlp) v(xvco.gvhn) v(xvco.gvln)
tran 1p @TSTOP@ 0 5p
rusage
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt v(outp) v(outn) v(vctrl) i(vctrl) v(xvco.vbpf) v(xvco.vrep) v(xvco.vbl) v(xvco.gvhp) v(xvco.gvlp) v(xvco.gvhn) v(xvco.gvln)
.endc
.end
