Rudnel model fit: oscillator tuning curves, bands @BANDS@
@INCLUDES@

.param vc=0.6 b0=0 b1=0 b2=0 b3=0 cm0=0.45 tail0=0.86

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* bias at the pump's reset code, the pump's diode input as load of iref_cp
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xcpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* band bits as logic levels behind 1 kohm
vb0 band0_s 0 {b0*vdd}
vb1 band1_s 0 {b1*vdd}
vb2 band2_s 0 {b2*vdd}
vb3 band3_s 0 {b3*vdd}
rb0 band0_s band0 1k
rb1 band1_s band1 1k
rb2 band2_s band2 1k
rb3 band3_s band3 1k

* control voltage on v1, into vctrl through the filter's R3 and C3, presets off
vv1 v1 0 {vc}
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
xobuf ck2 clk_out vdda 0 obuf
cout clk_out 0 200f
* mmd and counter clock inputs, load estimate
cck2 ck2 0 20f

* each run starts from the running common mode and tail node of the run before it
.ic v(outp)={cm0+0.02} v(outn)={cm0-0.02} v(xvco.tail)={tail0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* probe run of the first band at the middle point, for the first start
let c = @FIRST@
let k0 = c - 2*floor(c/2)
let k1 = floor(c/2) - 2*floor(c/4)
let k2 = floor(c/4) - 2*floor(c/8)
let k3 = floor(c/8)
alterparam b0=$&k0
alterparam b1=$&k1
alterparam b2=$&k2
alterparam b3=$&k3
reset
tran 5p 5n 3n 5p
let cm_run = mean(v(outp) + v(outn)) / 2
let tail_run = mean(v(xvco.tail))
alterparam cm0=$&cm_run
alterparam tail0=$&tail_run
destroy all

foreach code @BANDS@
  let c = $code
  let k0 = c - 2*floor(c/2)
  let k1 = floor(c/2) - 2*floor(c/4)
  let k2 = floor(c/4) - 2*floor(c/8)
  let k3 = floor(c/8)
  alterparam b0=$&k0
  alterparam b1=$&k1
  alterparam b2=$&k2
  alterparam b3=$&k3
  foreach v @POINTS@
    alterparam vc=$v
    reset
    * 1 ns to settle from the last state, 1.6 ns kept; 5 ps steps, 50 a cycle
    tran 5p 2.6n 1n 5p
    let cm_run = mean(v(outp) + v(outn)) / 2
    let tail_run = mean(v(xvco.tail))
    let vout = v(outp) - v(outn)
    wrdata tune_b{$code}_v{$v}.dat vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda)
    alterparam cm0=$&cm_run
    alterparam tail0=$&tail_run
    destroy all
  end
end
rusage everything
.endc
.end
