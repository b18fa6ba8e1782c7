Rudnel oscillator: tuning curves, Kvco, pushing and supply current
.include spice/coil.spice

.param vc=0.6 dv=0 b0=0 b1=0 b2=0 b3=0

* one supply for all; the core alone on vsup so that its current reads apart
Vsup vdda 0 {vdd+dv}
Vaux vddx 0 {vdd+dv}

* tail reference and divider current from the bias cell, pump current code 4
Xbias vddx 0 0 vddx iref_cp vbp ib_div2 vddx 0 bias
* pump's diode-connected input
Xcpin iref_cp iref_cp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* control voltage through the loop filter's R3 and C3
Vv1 v1 0 {vc}
R3 v1 vctrl 8.3k
C3 vctrl 0 0.8p

* band bits as logic levels
Vb0 band0 0 {b0*(vdd+dv)}
Vb1 band1 0 {b1*(vdd+dv)}
Vb2 band2 0 {b2*(vdd+dv)}
Vb3 band3 0 {b3*(vdd+dv)}

Xvco vctrl band0 band1 band2 band3 vbp outp outn vdda 0 vco
Xcoil outp outn 0 coil

* next stage: the divider, its output into a counter and buffer estimate
Xdiv outp outn ib_div2 ck2 vddx 0 div2
Cck2 ck2 0 20f

* small differential kick to start the tank
.ic v(outp)=0.52 v(outn)=0.48

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* band code, then control voltages: all bands at the ends and the middle, three bands in full
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let k0 = c - 2*floor(c/2)
  let k1 = floor(c/2) - 2*floor(c/4)
  let k2 = floor(c/4) - 2*floor(c/8)
  let k3 = floor(c/8)
  alterparam b0=$&k0
  alterparam b1=$&k1
  alterparam b2=$&k2
  alterparam b3=$&k3
  set points = ( 0.35 0.6 0.85 )
  if c = 0 | c = 7 | c = 15
    set points = ( 0.35 0.4 0.5 0.6 0.7 0.8 0.85 )
  end
  foreach v $points
    alterparam vc=$v
    reset
    * 2 ns to settle, 2.5 ns kept; 5 ps steps, 50 a cycle at 4 GHz
    tran 5p 4.5n 2n 5p
    let vout = v(outp) - v(outn)
    let isup = -i(vsup)
    wrdata tune_b{$code}_v{$v}.dat vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda) isup
    destroy all
  end
end
* pushing: band 7 at 0.6 V, every supply 30 mV either side
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam vc=0.6
foreach d -0.03 0.03
  alterparam dv=$d
  reset
  tran 5p 4.5n 2n 5p
  let vout = v(outp) - v(outn)
  let isup = -i(vsup)
  wrdata push_{$d}.dat vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda) isup
  destroy all
end
rusage everything
.endc
.end
