Rudnel model fit: pump charge per reference cycle against the phase offset, PFD driving the pump
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
ren pfd_en vddl 1k
xbias bias_en icp0 icp1 icp2 iref vbp_vco ib_div2 vdda 0 bias
* div2's input diode as the ib_div2 load
xdiv2load ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* refd and div at 125 MHz through two kit inverters each, div shifted by a stepped offset
vrefd refd_src 0 pwl(@REFD_PWL@)
vdiv div_src 0 pwl(@DIV_PWL@)
xrefd1 refdb refd_src vddl 0 sg13g2_inv_2
xrefd2 refd refdb vddl 0 sg13g2_inv_2
xdiv1 divb div_src vddl 0 sg13g2_inv_2
xdiv2 div divb vddl 0 sg13g2_inv_2
* wire load estimates of the top
cwrefd refd 0 8f
cwdiv div 0 8f

xpfd refd div pfd_en up upb dn dnb vdda 0 pfd
xpump up upb dn dnb iref out vdda 0 cp
* the filter's 30 pF holds the output within a cycle: a source holds it here
vout out 0 @VOUT@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 5p
let ipump = i(vout)
wrdata @NAME@.txt ipump
rusage
.endc
.end
