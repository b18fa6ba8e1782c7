Loop filter check: preset values and settling, hold leakage, impedance
* run in a folder holding corner.inc (the corner's .lib lines, .param vdd, .temp) and lf.spice
.include corner.inc
.include lf.spice
.csparam vdd={vdd}

vsup vdda 0 {vdd}
vgnd vssa 0 0
* preset code from 20 ns, released at 1.02 us
vpre0 pre0 0 pulse(0 {vdd} 20n 1n 1n 1u 10u)
vpre1 pre1 0 pulse(0 {vdd} 20n 1n 1n 1u 10u)
* pump output in the impedance run
iac vssa v1 dc 0 ac 1
xlf v1 vctrl pre0 pre1 vdda vssa lf
* oscillator varactor load, estimated at 0.3 pF
xvar vctrl vssa cap_cmim w=14.09u l=14.09u m=1
* the planned network with ideal parts, for comparison in the impedance run
iref 0 rv1 dc 0 ac 1
rr1 rv1 rvc 11.6k
cr1 rvc 0 30p
cr2 rv1 0 1p
rr3 rv1 rvctrl 8.3k
cr3 rvctrl 0 0.8p
rrdc rv1 0 1e12
.ic v(v1)=0 v(vctrl)=0 v(xlf.vc)=0

.options method=trap
.control
set num_threads=1
let ratio = vector(3)
let ratio[0] = 0.375
let ratio[1] = 0.5
let ratio[2] = 0.625
echo "corner vdd $&vdd"
echo "code expected_v v1_v vctrl_v vc_v settle_1pct_ns settle_2mv_ns release_step_mv drift_2us_mv idd_preset_ua idd_released_na"
let code = 1
while code lt 4
  if code = 1
    alter @vpre0[pulse] = [ 0 $&vdd 20n 1n 1n 1u 10u ]
    alter @vpre1[pulse] = [ 0 0 20n 1n 1n 1u 10u ]
  end
  if code = 2
    alter @vpre0[pulse] = [ 0 0 20n 1n 1n 1u 10u ]
    alter @vpre1[pulse] = [ 0 $&vdd 20n 1n 1n 1u 10u ]
  end
  if code = 3
    alter @vpre0[pulse] = [ 0 $&vdd 20n 1n 1n 1u 10u ]
    alter @vpre1[pulse] = [ 0 $&vdd 20n 1n 1n 1u 10u ]
  end
  tran 1n 3.12u 0 2n
  let expect = ratio[code-1]*vdd
  meas tran va1 avg v(v1) from=0.98u to=1.0u
  meas tran vac avg v(vctrl) from=0.98u to=1.0u
  meas tran vavc avg v(xlf.vc) from=0.98u to=1.0u
  let l1 = 0.99*vac
  let l2 = vac - 0.002
  meas tran ts1 when v(vctrl)=$&l1 rise=1
  meas tran ts2 when v(vctrl)=$&l2 rise=1
  let t1 = (ts1-20e-9)*1e9
  let t2 = (ts2-20e-9)*1e9
  meas tran vrel avg v(vctrl) from=1.06u to=1.08u
  meas tran vend avg v(vctrl) from=3.06u to=3.08u
  let step = (vrel-vac)*1e3
  let drift = (vend-vrel)*1e3
  meas tran ion avg i(vsup) from=0.9u to=1.0u
  meas tran ioff avg i(vsup) from=2u to=3u
  let ionu = -ion*1e6
  let ioffn = -ioff*1e9
  echo "$&code $&expect $&va1 $&vac $&vavc $&t1 $&t2 $&step $&drift $&ionu $&ioffn"
  let code = code + 1
end
* impedance at v1 with the preset released
alter @vpre0[pulse] = [ 0 0 20n 1n 1n 1u 10u ]
alter @vpre1[pulse] = [ 0 0 20n 1n 1n 1u 10u ]
ac dec 40 1k 1g
let zr = mag(v(xlf.vc)/v(v1))
let ir1 = mag(v(v1)-v(xlf.vc))
let zrr = mag(v(rvc)/v(rv1))
let irr = mag(v(rv1)-v(rvc))
let lz = 1/sqrt(2)
let lp = ir1[0]/sqrt(2)
let lpr = irr[0]/sqrt(2)
meas ac fzero when zr=$&lz fall=1
meas ac fpole when ir1=$&lp fall=1
meas ac fzeror when zrr=$&lz fall=1
meas ac fpoler when irr=$&lpr fall=1
let zerr = 100*abs(mag(v(v1))/mag(v(rv1)) - 1)
let perr = abs(180/pi*(cph(v(v1)) - cph(v(rv1))))
meas ac zerrmax max zerr from=10k to=100meg
meas ac perrmax max perr from=10k to=100meg
let fz = fzero/1e6
let fp = fpole/1e6
let fzr = fzeror/1e6
let fpr = fpoler/1e6
echo "zero $&fz MHz (ideal network $&fzr), R1-branch pole $&fp MHz (ideal network $&fpr)"
echo "|Z(v1)| within $&zerrmax % and $&perrmax degrees of the ideal network, 10 kHz to 100 MHz"
.endc
.end
