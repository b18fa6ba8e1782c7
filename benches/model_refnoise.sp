Rudnel model fit: receiver noise at its switching point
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rx_level = v(xrx.first)
set rx_level_value = "$&rx_level"
noise v(xrx.first) vsource dec 10 1k 100g
setplot previous
let rx_noise = onoise_spectrum
wrdata rx_noise.txt rx_noise

setplot new
let point = vector(1)
let rx_v = $rx_level_value
setscale point
wrdata refnoise_points.txt rx_v
rusage everything
.endc
.end
