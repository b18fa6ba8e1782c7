Rudnel model fit: receiver and DTC cell noise at their switching points
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* receiver: its first stage at its own bias point (self-biased behind the coupling capacitor,
* so at its switching point; the second stage's noise is left out), fed from the
* reference's 50 ohm and pad, loaded by the DTC at code 64 and the DTC's loads
vsource source 0 dc {vdd/2} ac 1
rsource source ref_in 50
cpad ref_in 0 1p
rrx_en rx_en vddl 1k
xrx ref_in ref rx_en vdda 0 rx
cwref ref 0 5f
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc
cwrefd refd 0 8f
rpfd_en pfd_en 0 1k
rdivq divq 0 1k
xpfd refd divq pfd_en up upb dn dnb vdda 0 pfd
xbbpd divq refd late vdda 0 bbpd

* code 64 from logic levels
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k
rc5 code5 0 1k
rc6 code6 vddl 1k

* first DTC cell alone, its input held at the level where its output crosses the middle,
* loaded by a second cell as in the DTC
vin1 in1 0 dc {vdd/2} ac 1
xcell1 in1 h1 code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc_cell
xcell1load h1 h1out code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc_cell

* second DTC cell alone, loaded by the PFD (held off) and the BBPD as refd is
vin2 in2 0 dc {vdd/2} ac 1
xcell2 in2 h2 code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc_cell
cwh2 h2 0 8f
xpfd2 h2 divq pfd_en up2 upb2 dn2 dnb2 vdda 0 pfd
xbbpd2 divq h2 late2 vdda 0 bbpd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let half = v(vdda) / 2
set half_value = "$&half"
let high = v(vdda)
set high_value = "$&high"
let rx_level = v(xrx.first)
set rx_level_value = "$&rx_level"
noise v(xrx.first) vsource dec 10 1k 100g
setplot previous
let rx_noise = onoise_spectrum
wrdata rx_noise.txt rx_noise

* switching points: a coarse sweep, then a fine one around its crossing, since the two
* inverters after each cell's RC node give a gain of some hundreds
dc vin1 0 $high_value 2m
meas dc trip1 when v(h1)=$half_value cross=1
let from1 = trip1 - 3m
let to1 = trip1 + 3m
dc vin1 $&from1 $&to1 10u
meas dc trip1 when v(h1)=$half_value cross=1
set trip1_value = "$&trip1"
dc vin2 0 $high_value 2m
meas dc trip2 when v(h2)=$half_value cross=1
let from2 = trip2 - 3m
let to2 = trip2 + 3m
dc vin2 $&from2 $&to2 10u
meas dc trip2 when v(h2)=$half_value cross=1
set trip2_value = "$&trip2"
alter vin1 dc = $trip1_value
alter vin2 dc = $trip2_value
op
let cell1_level = v(h1)
let cell2_level = v(h2)
set cell1_level_value = "$&cell1_level"
set cell2_level_value = "$&cell2_level"
noise v(h1) vin1 dec 10 1k 100g
setplot previous
let cell1_noise = onoise_spectrum
wrdata dtc_cell1_noise.txt cell1_noise
noise v(h2) vin2 dec 10 1k 100g
setplot previous
let cell2_noise = onoise_spectrum
wrdata dtc_cell2_noise.txt cell2_noise

setplot new
let point = vector(1)
let rx_v = $rx_level_value
let cell1_v = $cell1_level_value
let cell2_v = $cell2_level_value
let trip1_v = $trip1_value
let trip2_v = $trip2_value
setscale point
wrdata refnoise_points.txt rx_v cell1_v cell2_v trip1_v trip2_v
rusage everything
.endc
.end
