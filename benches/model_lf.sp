Rudnel model fit: loop filter R and C at the corner, preset voltages, noise at vctrl
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}
.param p0=0 p1=0

* presets from logic levels
vpre0 pre0_s 0 {p0*vdd}
vpre1 pre1_s 0 {p1*vdd}
rpre0 pre0_s pre0 1k
rpre1 pre1_s pre1 1k

xlf v1 vctrl pre0 pre1 vdda 0 lf

* the pump, off, on v1: bias at the reset code, switches open
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref vbp_vco ib_div2 vdda 0 bias
xdiv2load ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
rupb upb vddl 1k
rup up 0 1k
rdnb dnb vddl 1k
rdn dn 0 1k
xpump up upb dn dnb iref v1 vdda 0 cp

* the oscillator on vctrl, band 7, unpowered tank nodes as in the pump bench: its varactor load
rb0 band0 vddl 1k
rb1 band1 vddl 1k
rb2 band2 vddl 1k
rb3 band3 0 1k
xvco vctrl band0 band1 band2 band3 vbp_vco outp outn vdda 0 vco
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp_vco 0 10f
xcoil outp outn 0 coil

* a second filter, alone, for its R and C: sources on v1, the inner node vc and vctrl
xvalues w1 wctrl 0 0 vdda 0 lf
vp1 w1 0 dc 0.6 ac 0
vpc xvalues.vc 0 dc 0.6 ac 0
vpv wctrl 0 dc 0.6 ac 0

* the loop's filter held at 0.6 V through a noiseless gigaohm for its operating point
vhold hold 0 dc 0.6 ac 1
rhold hold v1 1e9 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* R: DC currents with the three nodes held 50 mV apart
alter vp1 dc = 0.6
alter vpc dc = 0.55
alter vpv dc = 0.5
op
let ir1 = i(vpc)
let ir3 = i(vpv)
set ir1_value = "$&ir1"
set ir3_value = "$&ir3"

* C: each node driven at 1 MHz with the other two held
alter vp1 dc = 0.6
alter vpc dc = 0.6
alter vpv dc = 0.6
alter @vp1[acmag] = 1
ac lin 1 1meg 1meg
let y1 = imag(i(vp1))
set y1_value = "$&y1"
alter @vp1[acmag] = 0
alter @vpc[acmag] = 1
ac lin 1 1meg 1meg
let yc = imag(i(vpc))
set yc_value = "$&yc"
alter @vpc[acmag] = 0
alter @vpv[acmag] = 1
ac lin 1 1meg 1meg
let yv = imag(i(vpv))
set yv_value = "$&yv"
alter @vpv[acmag] = 0

* presets 1, 2 and 3
alterparam p0=1
alterparam p1=0
reset
op
let pre1 = v(vctrl)
set pre1_value = "$&pre1"
alterparam p0=0
alterparam p1=1
reset
op
let pre2 = v(vctrl)
set pre2_value = "$&pre2"
alterparam p0=1
alterparam p1=1
reset
op
let pre3 = v(vctrl)
set pre3_value = "$&pre3"

* noise at vctrl, presets off
alterparam p0=0
alterparam p1=0
reset
op
noise v(vctrl) vhold dec 10 1k 1g
setplot previous
let lf_noise = onoise_spectrum
wrdata lf_noise.txt lf_noise

setplot new
let point = vector(1)
let ir1_a = $ir1_value
let ir3_a = $ir3_value
let y1_s = $y1_value
let yc_s = $yc_value
let yv_s = $yv_value
let pre1_v = $pre1_value
let pre2_v = $pre2_value
let pre3_v = $pre3_value
setscale point
wrdata lf_points.txt ir1_a ir3_a y1_s yc_s yv_s pre1_v pre2_v pre3_v
rusage everything
.endc
.end
