Rudnel oscillator: tuning curves, Kvco, pushing, start from the bias enable, temperature drift and supply current
.include spice/coil.spice

.param vc=0.35 dv=0 b0=0 b1=0 b2=0 b3=0 cm0=0.45 tail0=0.86
* start run only: enable low until 1 ns, supply 30 mV down at t1 and 30 mV up at t2
.param en0=1 step=0 t1=1 t2=2

* one supply for all; the core alone on vsup so that its current reads apart
Vsup vdda 0 pwl(0 {vdd+dv} {t1} {vdd+dv} {t1+10n} {vdd+dv-step} {t2} {vdd+dv-step} {t2+10n} {vdd+dv+step})
Vaux vddx 0 pwl(0 {vdd+dv} {t1} {vdd+dv} {t1+10n} {vdd+dv-step} {t2} {vdd+dv-step} {t2+10n} {vdd+dv+step})

* bias enable from the sequencer's gate
Ven ensrc 0 pwl(0 {en0*(vdd+dv)} 1n {en0*(vdd+dv)} 1.1n {vdd+dv})
Ren ensrc en 1k

* tail reference and divider current from the bias cell, pump current code 4
Xbias en 0 0 vddx iref_cp vbp ib_div2 vddx 0 bias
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
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp 0 10f
Xcoil outp outn 0 coil

* next stage: the divider, its output into a counter and buffer estimate
Xdiv outp outn ib_div2 ck2 vddx 0 div2
Cck2 ck2 0 20f

* thermometer for the drift runs: a pnpMPA at 1 uA, whose Vbe falls about 1.7 mV/K
Itherm 0 therm 1u
Xtherm 0 0 therm pnpMPA a=2p p=6u m=1

* Start of each run: a small differential kick about the tank's running common mode, with the tail
* node at its running voltage. The operating point is taken with the tank at rest, where the tail
* node sits 0.2 V higher; released from there, the tail's drain charge kicks its filtered gate and
* the varactor gates' coupling capacitors start off their running charge, which then settle over
* 100-300 ns. Each run takes cm0 and tail0 from the run before it, the first from a probe run.
.ic v(outp)={cm0+0.02} v(outn)={cm0-0.02} v(xvco.tail)={tail0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* probe: band 0 at 0.35 V from a guess, for the first run's start
tran 5p 6n 3n 5p
let cm_run = mean(v(outp) + v(outn)) / 2
let tail_run = mean(v(xvco.tail))
alterparam cm0=$&cm_run
alterparam tail0=$&tail_run
destroy all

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
    let cm_run = mean(v(outp) + v(outn)) / 2
    let tail_run = mean(v(xvco.tail))
    let vout = v(outp) - v(outn)
    let isup = -i(vsup)
    wrdata tune_b{$code}_v{$v}.dat vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda) isup
    alterparam cm0=$&cm_run
    alterparam tail0=$&tail_run
    let volts = $v
    if c = 7 & volts = 0.6
      set cm_band7 = "$&cm_run"
      set tail_band7 = "$&tail_run"
    end
    destroy all
  end
end

* Pushing, band 7 at 0.6 V: both supplies start from band 7's tuning run, whose running common
* mode and tail node move by 1-2 mV over 60 mV of supply. At ss, -40 C the tank at 1.11 V takes
* about 10 ns longer to reach its amplitude, so each level runs 20 ns and keeps the last 2.5 ns.
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam vc=0.6
alterparam cm0=$cm_band7
alterparam tail0=$tail_band7
foreach d -0.03 0.03
  alterparam dv=$d
  reset
  tran 5p 20n 17.5n 5p
  let vout = v(outp) - v(outn)
  let isup = -i(vsup)
  wrdata push_{$d}.dat vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda) isup
  destroy all
end
alterparam dv=0

* Start and supply steps, band 7 at 0.6 V, in one run. The bias is enabled at 1 ns with the tank at
* rest and every bias node off; the sequencer gives it 1 us. Then the supply steps 30 mV down
* at 1 us and 60 mV up at 1.13 us, and each level is read over its last 20 ns. This step
* response includes what the bias loops have not yet corrected 100 ns after a step.
alterparam en0=0
alterparam step=0.03
alterparam t1=1000n
alterparam t2=1130n
reset
save outp outn v1 band0 band1 band2 band3 vdda en vsup#branch
tran 5p 1260n 0 5p
let vout = v(outp) - v(outn)
let isup = -i(vsup)
wrdata start.dat vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda) isup v(en)
destroy all
delete all
alterparam en0=1
alterparam step=0
alterparam t1=1
alterparam t2=2

* Drift at the corner's supply. Each temperature first runs 6 ns to read its own running
* common mode and tail node, then starts again from them. reset restores the deck's
* temperature, so each run sets it after the reset.
foreach t -40 125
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
  let isup = -i(vsup)
  wrdata drift_{$t}.dat vout v(v1) v(band0) v(band1) v(band2) v(band3) v(vdda) isup v(therm)
  destroy all
end
rusage everything
.endc
.end
