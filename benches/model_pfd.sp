Rudnel model fit: PFD reset pulse, BBPD decisions against skew, and whether an output holds after a short input
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* refd and div: 100 ps edges behind 50 ohm into the output buffer that drives div in the top
* (refd leaves the DTC as sharply); the buffer inverts, so each source idles high and its falling
* edge makes the rising edge at the PFD. The script writes one cycle every @CYCLE@ s, then two
* longer hold cycles in which the leading input is a pulse as short as the divider's.
vrefsrc refsrc 0 pwl(@REF_PWL@)
vdivsrc divsrc 0 pwl(@DIV_PWL@)
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf refin refd vdda 0 obuf
xdivbuf divin div vdda 0 obuf
cwrefd refd 0 8f
cwdiv div 0 15f

* the PFD, enabled from a logic output, into the pump at the reset code; the filter's C1 holds
* v1 within a cycle, so a source holds it here behind 10 ohm
ren pfd_en vddl 1k
xpfd refd div pfd_en up upb dn dnb vdda 0 pfd
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xdiv2diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcp up upb dn dnb iref_cp v1 vdda 0 cp
vhold hold 0 0.6
rhold hold v1 10
cwv1 v1 0 1p

* the BBPD on the same lines, late into the logic's capture flop
xbbpd div refd late vdda 0 bbpd
xlate late_n late vddl 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(refd) v(div) v(up) v(dn) v(late)
* 20 ps print step and step limit: a 2 ps limit stops the run at the ps-apart breakpoints of the
* two sources, and the PWL breakpoints time the edges anyway
tran 20p @TSTOP@
wrdata pfd_waves.txt v(refd) v(div) v(up) v(dn) v(late)
rusage everything
.endc
.end
