Rudnel model fit: oscillator pushing and drift, band 7 at 0.6 V
@INCLUDES@

.param dv=0 cm0=0.45 tail0=0.86

vsupply vdda 0 {vdd+dv}
vlogic vddl 0 {vdd+dv}

* bias at the pump's reset code, the pump's diode input as load of iref_cp
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xcpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* band 7 (0111) from logic levels
rb0 band0 vddl 1k
rb1 band1 vddl 1k
rb2 band2 vddl 1k
rb3 band3 0 1k

* 0.6 V on v1, into vctrl through the filter's R3 and C3, presets off
vv1 v1 0 @VCTRL@
xlf v1 vctrl pre0 pre1 vdda 0 lf
rpre0 pre0 0 1k
rpre1 pre1 0 1k

xvco vctrl band0 band1 band2 band3 vbp_vco outp outn vdda 0 vco
xcoil outp outn 0 coil
cwtank_p outp 0 4f
cwtank_n outn 0 4f
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp_vco 0 10f
xdiv2 outp outn ib_div2 ck2 vdda 0 div2
cwck2 ck2 0 12f
xobuf ck2 clk_out vdda 0 obuf
cout clk_out 0 200f
* counter clock input, estimate
cfcnt ck2 0 8f

* thermometer for the drift runs: a pnpMPA at 1 uA, whose Vbe falls about 1.7 mV/K
itherm 0 therm 1u
xtherm 0 0 therm pnpMPA a=2p p=6u m=1

.ic v(outp)={cm0+0.02} v(outn)={cm0-0.02} v(xvco.tail)={tail0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* probe, for the running state that each run starts from
tran 5p 6n 3n 5p
let cm_run = mean(v(outp) + v(outn)) / 2
let tail_run = mean(v(xvco.tail))
set cm_probe = "$&cm_run"
set tail_probe = "$&tail_run"
destroy all

* supply 30 mV either side and at the corner's, each from the probe's state
foreach d -@STEP@ 0 @STEP@
  alterparam dv=$d
  alterparam cm0=$cm_probe
  alterparam tail0=$tail_probe
  reset
  tran 5p 4.5n 2n 5p
  let vout = v(outp) - v(outn)
  wrdata push_{$d}.dat vout v(vdda) v(v1) v(therm)
  destroy all
end

* drift: each temperature first runs 6 ns to read its own running state
alterparam dv=0
foreach t @TEMPS@
  alterparam cm0=$cm_probe
  alterparam tail0=$tail_probe
  reset
  option temp=$t
  tran 5p 6n 3n 5p
  let cm_run = mean(v(outp) + v(outn)) / 2
  let tail_run = mean(v(xvco.tail))
  alterparam cm0=$&cm_run
  alterparam tail0=$&tail_run
  reset
  option temp=$t
  tran 5p 4.5n 2n 5p
  let vout = v(outp) - v(outn)
  wrdata drift_{$t}.dat vout v(vdda) v(v1) v(therm)
  destroy all
end
rusage everything
.endc
.end
