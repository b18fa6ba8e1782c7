Rudnel model fit: 14/15 divider delay, ck2 to div, at 14
@INCLUDES@

* supplies ramp up from zero: the operating point of the TSPC cells with a static clock is found
* there, where it is trivial
vsupply vdda 0 pwl(0 0 1n {vdd})
vlogic vddl 0 pwl(0 0 1n {vdd})

* ck2 at the kick run's half frequency, 40 ps edges behind 50 ohm into an output buffer, as div2's
* converter hands it on; the buffer inverts, so the source's falling edge makes ck2 rise
vclock clock 0 pwl(@CLOCK_PWL@)
rclock clock clockin 50
xck2buf clockin ck2 vdda 0 obuf
cwck2 ck2 0 12f
xobuf ck2 clk_out vdda 0 obuf
xcout clk_out 0 cap_cmim w=11.5u l=11.5u m=1
* counter clock input, estimate
cfcnt ck2 0 8f

* the divider at 14 from a logic level, into the PFD (held off) and the BBPD as in the top
rmod mod 0 1k
xmmd ck2 mod div vdda 0 mmd
cwdiv div 0 15f
rpfd_en pfd_en 0 1k
rrefq refq 0 1k
xpfd refq div pfd_en up upb dn dnb vdda 0 pfd
xbbpd div refq late vdda 0 bbpd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p @TSTOP@ 0 10p
wrdata div_chain.dat v(ck2) v(div)
rusage everything
.endc
.end
