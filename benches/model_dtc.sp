Rudnel model fit: receiver and DTC delay of every code, and their delays against supply
@INCLUDES@

vsupply vdda 0 {vdd+dv}
vlogic vddl 0 {vdd+dv}
.param dv=0

* 125 MHz reference, 200 ps edges, behind 50 ohm and the 1 pF pad; the PWL is written by the
* measurement script, with each code set 0.2 ns after the falling edge before its timed edge
vsource source 0 pwl(@REF_PWL@)
rsource source ref_in 50
cpad ref_in 0 1p
rrx_en rx_en vddl 1k
xrx ref_in ref rx_en vdda 0 rx
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc
cwref ref 0 5f
cwrefd refd 0 8f

* code pins from the logic's output cells, each fed the inverted bit through 1 kohm
@CODES@

* refd loads: the PFD (held off) and the BBPD, its d input held low
rpfd_en pfd_en 0 1k
rdivq divq 0 1k
xpfd refd divq pfd_en up upb dn dnb vdda 0 pfd
xbbpd divq refd late vdda 0 bbpd
xlate late_n late vddl 0 sg13g2_inv_1

* the receiver's coupling capacitor starts charged to the clock's mean
.ic v(ref_in)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_in) v(xrx.first) v(ref) v(xdtc.half) v(refd)
tran 10p @TSTOP@ 0 20p
wrdata dtc_table.txt v(ref_in) v(xrx.first) v(ref) v(xdtc.half) v(refd)
destroy all

* supply steps at the middle code: the same run shortened to @SHORT_CYCLES@ cycles
foreach d -@STEP@ @STEP@
  alterparam dv=$d
  reset
  tran 10p @TSHORT@ 0 20p
  wrdata dtc_supply_{$d}.txt v(ref_in) v(ref) v(xdtc.half) v(refd) v(vdda)
  destroy all
end
rusage everything
.endc
.end
