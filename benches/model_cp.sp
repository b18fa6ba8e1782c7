Rudnel model fit: pump current against output voltage, current per icp unit, leakage and noise
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* bias enabled, icp code from logic levels (reset code 4 = 100)
rbias_en bias_en vddl 1k
vicp0 icp0_s 0 0
vicp1 icp1_s 0 0
vicp2 icp2_s 0 {vdd}
ricp0 icp0_s icp0 1k
ricp1 icp1_s icp1 1k
ricp2 icp2_s icp2 1k
xbias bias_en icp0 icp1 icp2 iref vbp_vco ib_div2 vdda 0 bias
* div2's input diode as the ib_div2 load
xdiv2load ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* up and dn through two kit inverters each, as the PFD's outputs drive them
vupin upin 0 0
vdnin dnin 0 0
xinvup1 upb upin vdda 0 sg13g2_inv_4
xinvup2 up upb vdda 0 sg13g2_inv_4
xinvdn1 dnb dnin vdda 0 sg13g2_inv_4
xinvdn2 dn dnb vdda 0 sg13g2_inv_4

xpump up upb dn dnb iref out vdda 0 cp

* the filter's 30 pF holds the output within a cycle: a source holds it here, through a
* noiseless 0.1 ohm whose voltage is the pump's noise current in the noise run (a noise
* analysis needs an AC value on its input source, or it stops with a convergence message)
vout held 0 dc 0.6 ac 1
rsense held out 0.1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let leak = i(vout)
set leak_value = "$&leak"
let supply = v(vdda)
set high = $&supply
alter vupin dc = $high
dc vout @VLOW@ @VHIGH@ @VSTEP@
let iup = i(vout)
wrdata cp_up.txt iup
alter vupin dc = 0
alter vdnin dc = $high
dc vout @VLOW@ @VHIGH@ @VSTEP@
let idn = -i(vout)
wrdata cp_dn.txt idn

* current per unit: up alone at 0.6 V, icp code 0 (4 units) and 7 (11 units)
alter vupin dc = $high
alter vdnin dc = 0
alter vicp2 dc = 0
op
let i4 = i(vout)
set i4_value = "$&i4"
alter vicp0 dc = $high
alter vicp1 dc = $high
alter vicp2 dc = $high
op
let i11 = i(vout)
set i11_value = "$&i11"

* noise with both switches on at the reset code, as in the PFD's reset pulse
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vdnin dc = $high
op
let ion = i(vout)
set ion_value = "$&ion"
noise v(out,held) vout dec 10 1k 1g
setplot previous
let cp_noise = onoise_spectrum
wrdata cp_noise.txt cp_noise
setplot new
let point = vector(1)
let leak_a = $leak_value
let i4_a = $i4_value
let i11_a = $i11_value
let both_on_a = $ion_value
setscale point
wrdata cp_points.txt leak_a i4_a i11_a both_on_a
rusage everything
.endc
.end
