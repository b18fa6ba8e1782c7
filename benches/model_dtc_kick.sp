Rudnel model fit: DTC delay sensitivity to charge at each cell's RC node along the timed edge
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* 125 MHz reference, 200 ps edges, behind 50 ohm and the 1 pF pad, into the receiver and the DTC
* at code 64, loaded as in model_dtc; the PWL is written by the measurement script
vsource source 0 pwl(@REF_PWL@)
rsource source ref_in 50
cpad ref_in 0 1p
rrx_en rx_en vddl 1k
xrx ref_in ref rx_en vdda 0 rx
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc
cwref ref 0 5f
cwrefd refd 0 8f

* code 64 from logic levels
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k
rc5 code5 0 1k
rc6 code6 vddl 1k

* refd loads: the PFD (held off) and the BBPD, its d input held low
rpfd_en pfd_en 0 1k
rdivq divq 0 1k
xpfd refd divq pfd_en up upb dn dnb vdda 0 pfd
xbbpd divq refd late vdda 0 bbpd

* charge kicks into each cell's RC node, one a cell on a timed edge: 10 ps triangles whose times
* the script writes as fractions of each cell's delay after its input's crossing (in1, span1 for
* the first cell, in2, span2 for the second, times from the source's rising edge)
.param kicked=1 in1=0.25n span1=0.55n in2=0.8n span2=0.55n
ikick1 0 xdtc.xfirst.load pwl(@KICK1_PWL@)
ikick2 0 xdtc.xsecond.load pwl(@KICK2_PWL@)

* the receiver's coupling capacitor starts charged to the clock's mean
.ic v(ref_in)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* probe: two timed edges without kicks; the second gives each cell's input crossing and delay
alterparam kicked=0
reset
save v(ref) v(xdtc.half) v(refd)
tran 5p @TPROBE@ 0 @MAXSTEP@
meas tran probe_ref when v(ref)=@HALF@ rise=1 td=@PROBE_FROM@
meas tran probe_half when v(xdtc.half)=@HALF@ rise=1 td=@PROBE_FROM@
meas tran probe_refd when v(refd)=@HALF@ rise=1 td=@PROBE_FROM@
let in1 = probe_ref - @PROBE_RISE@
let span1 = probe_half - probe_ref
let in2 = probe_half - @PROBE_RISE@
let span2 = probe_refd - probe_half
set in1_value = "$&in1"
set span1_value = "$&span1"
set in2_value = "$&in2"
set span2_value = "$&span2"
alterparam in1=$in1_value
alterparam span1=$span1_value
alterparam in2=$in2_value
alterparam span2=$span2_value
setplot new
let point = vector(1)
let in1 = $in1_value
let span1 = $span1_value
let in2 = $in2_value
let span2 = $span2_value
setscale point
wrdata dtc_kick_points.txt in1 span1 in2 span2
destroy all
alterparam kicked=1
reset
save v(ref) v(xdtc.half) v(refd) v(xdtc.xfirst.load) v(xdtc.xsecond.load) v(xdtc.xfirst.clear)
+ v(xdtc.xsecond.clear) v(xdtc.xfirst.reset) v(xdtc.xsecond.reset) v(xdtc.xfirst.dly) v(xdtc.xsecond.dly)
tran 5p @TSTOP@ 0 @MAXSTEP@
wrdata dtc_kick.txt v(ref) v(xdtc.half) v(refd) v(xdtc.xfirst.load) v(xdtc.xsecond.load) v(xdtc.xfirst.clear)
+ v(xdtc.xsecond.clear) v(xdtc.xfirst.reset) v(xdtc.xsecond.reset) v(xdtc.xfirst.dly) v(xdtc.xsecond.dly)
rusage everything
.endc
.end
