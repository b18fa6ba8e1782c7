Rudnel PFD: minimum pulse, up and down balance, gain near zero and the pump's switch turn-on

* supplies
vsupply vdda 0 {vdd}
vground vssa 0 0

* refd and div: 100 ps edges behind 50 ohm into the output buffer that drives div in the top
* (refd leaves the DTC as sharply). The buffer inverts, so each source idles high and its
* falling edge makes the rising edge at the PFD. Cycles start 4 ns apart; div follows ref by
* 0, 0, +10, -10, +1000 and -1000 ps, and the first cycle only sets the flops' state.
vrefsrc refsrc vssa pwl(
+ 0 {vdd} 0.9n {vdd} 1.0n 0 2.4n 0 2.5n {vdd}
+ 4.9n {vdd} 5.0n 0 6.4n 0 6.5n {vdd}
+ 8.9n {vdd} 9.0n 0 10.4n 0 10.5n {vdd}
+ 12.9n {vdd} 13.0n 0 14.4n 0 14.5n {vdd}
+ 16.9n {vdd} 17.0n 0 18.4n 0 18.5n {vdd}
+ 20.9n {vdd} 21.0n 0 22.4n 0 22.5n {vdd})
vdivsrc divsrc vssa pwl(
+ 0 {vdd} 0.9n {vdd} 1.0n 0 2.4n 0 2.5n {vdd}
+ 4.9n {vdd} 5.0n 0 6.4n 0 6.5n {vdd}
+ 8.91n {vdd} 9.01n 0 10.41n 0 10.51n {vdd}
+ 12.89n {vdd} 12.99n 0 14.39n 0 14.49n {vdd}
+ 17.9n {vdd} 18.0n 0 19.4n 0 19.5n {vdd}
+ 19.9n {vdd} 20.0n 0 21.4n 0 21.5n {vdd})
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf refin refd vdda vssa obuf
xdivbuf divin div vdda vssa obuf

* the BBPD on the same lines, and wire loads as in the top
xbbpd div refd late vdda vssa bbpd
cwrefd refd vssa 8f
cwdiv div vssa 15f

* enable from a logic output, raised before the first cycle as the sequencer does: the flops hold
* their state, so en low is what sets it at the start
ven en_src vssa pwl(0 0 0.3n 0 0.4n {vdd})
ren en_src pfd_en 1k
xpfd refd div pfd_en up upb dn dnb vdda vssa pfd
cwup up vssa 3f
cwupb upb vssa 3f
cwdn dn vssa 3f
cwdnb dnb vssa 3f

* the pump and its bias as in the top, icp code 4 and enable from logic outputs
ricp2 icp2 vdda 1k
ricp1 icp1 vssa 1k
ricp0 icp0 vssa 1k
rbias_en bias_en vdda 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda vssa bias
* div2's diode input, as load of ib_div2
xdiv2diode ib_div2 ib_div2 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcp up upb dn dnb iref_cp v1 vdda vssa cp

* The filter's 30 pF holds v1 within a cycle; a source holds it here, and i(vhold) is the
* current the pump pushes into v1.
vhold v1 vssa 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(refd) v(div) v(up) v(dnb) v(xcp.upbgate) v(xcp.dngate)
tran 1p 24n 0 2p
wrdata pfd_waves.txt v(refd) v(div) v(up) v(dnb) v(xcp.upbgate) v(xcp.dngate)
rusage everything
.endc
.end
