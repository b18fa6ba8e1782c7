Rudnel loop fit: receiver and DTC delay against code, and the kit driver's delay
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* 125 MHz reference, 1.2 V, 200 ps edges behind 50 ohm and the pad
vref ref_src 0 pulse(0 1.2 @REF_DELAY@ 200p 200p 3.8n 8n)
rsource ref_src ref_in 50
cpad ref_in 0 1p
rrx_en rx_en vddl 1k
xrx ref_in ref rx_en vdda 0 rx
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc
cwref ref 0 5f
cwrefd refd 0 8f

* code steps after each reference edge, through inverting kit cells
@CODES@

* refd loads: the PFD (held off) and the BBPD
rpfd_en pfd_en 0 1k
xpfd refd divq pfd_en up upb dn dnb vdda 0 pfd
xbbpd divq refd late vdda 0 bbpd
rdivq divq 0 1k
xlate late_n late vddl 0 sg13g2_inv_1

* the stand-in divider's output driver: bridge into the mmd's last output buffer (inverting), loaded as div
vclock clock 0 pulse(0 1.2 2n 100p 100p 3.9n 8n)
aclock [clock] [clock_d] sense
.model sense adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12
adrive [clock_d] [clock_a] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xdivdrv clock_a divdrv vdda 0 obuf
* PFD, BBPD and logic inputs and the wire, load estimate
cdivdrv divdrv 0 25f

* the receiver's coupling capacitor starts charged to the clock's mean
.ic v(ref_in)=0.6

.control
set xtrtol=7
save v(ref_in) v(refd) v(clock_a) v(divdrv)
tran 1p @TSTOP@ 0 20p
rusage
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt v(ref_in) v(refd) v(clock_a) v(divdrv)
.endc
.end
