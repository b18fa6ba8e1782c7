PFD check: pulse widths against phase offset, reset width, complements, en
* run in a folder holding corner.inc (the corner's .lib lines, .param vdd, .temp) and pfd.spice
.include corner.inc
.include pfd.spice

vsup vdda 0 {vdd}
* the PFD's own supply, for its power
vpfd vddp 0 {vdd}
vgnd vssa 0 0
ven en 0 {vdd}

* clocks: 100 ps edges behind 50 ohm and a pad, then an inverter pair like the DTC's last stage
vref sref 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
vdiv sdiv 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rref sref pref 50
rdiv sdiv pdiv 50
cpref pref 0 100f
cpdiv pdiv 0 100f
xref1p nref pref vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xref1n nref pref 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xref2p ref nref vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xref2n ref nref 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdiv1p ndiv pdiv vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdiv1n ndiv pdiv 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdiv2p div ndiv vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdiv2n div ndiv 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* the BBPD inputs on the same lines
xbbref 0 ref 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xbbdiv 0 div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

xpfd ref div en up upb dn dnb vddp vssa pfd

* the pump's input inverters: 8/6 um on up and on its dummy at upb, 8/4 um on dnb and a 6/3 um
* dummy on dn; the up and dnb ones drive the switch gates (64 um PMOS, 32 um NMOS)
xlupp upbg up vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xlupn upbg up 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xlupg vdda upbg vdda vdda sg13_lv_pmos w=64u l=0.13u ng=16 m=1
xlupbp upbd upb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xlupbn upbd upb 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xldnp dnd dn vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xldnn dnd dn 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xldnbp dng dnb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xldnbn dng dnb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xldnbg 0 dng 0 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1

.options method=trap
.csparam vdd={vdd}
.control
set num_threads=1

let vs = vdd
let vh = vs/2
echo "corner vdd $&vs"
* offsets of div after ref, ps; positive means ref leads
compose offs values (-500) (-20) (-5) (-1) 0 1 5 20 500
let n = length(offs)
let i = 0
* the pump times its up packet from up and its down packet from dnb: the widths compared are up
* high and dnb low
echo "off_ps up_ps dnb_ps diff_ps expected_ps up_skew_r up_skew_f dn_skew_r dn_skew_f power_uw"
while i lt n
  let off = offs[i]
  let tdiv = 2e-9 + off*1e-12
  alter @vdiv[pulse] = [ 0 $&vs $&tdiv 100p 100p 3.9n 8n ]
  tran 2p 8n
  meas tran ur when v(up)=$&vh rise=1
  meas tran uf when v(up)=$&vh fall=1
  meas tran dr when v(dn)=$&vh rise=1
  meas tran df when v(dn)=$&vh fall=1
  meas tran ubf when v(upb)=$&vh fall=1
  meas tran ubr when v(upb)=$&vh rise=1
  meas tran dbf when v(dnb)=$&vh fall=1
  meas tran dbr when v(dnb)=$&vh rise=1
  let wu = (uf-ur)*1e12
  let wd = (dbr-dbf)*1e12
  let sk1 = (ubf-ur)*1e12
  let sk2 = (ubr-uf)*1e12
  let sk3 = (dbf-dr)*1e12
  let sk4 = (dbr-df)*1e12
  let dw = wu-wd
  meas tran qcyc integ i(vpfd) from=0 to=8n
  let pw = -qcyc*vdd*125e6*1e6
  echo "$&off $&wu $&wd $&dw $&off $&sk1 $&sk2 $&sk3 $&sk4 $&pw"
  let i = i + 1
end
* en low: flops held reset with ref leading by 1 ns
alter @vdiv[pulse] = [ 0 $&vs 3n 100p 100p 3.9n 8n ]
alter ven dc = 0
tran 2p 20n
meas tran upmax max v(up)
meas tran dnmax max v(dn)
meas tran upbmin min v(upb)
meas tran dnbmin min v(dnb)
echo "en low: up max $&upmax V, dn max $&dnmax V, upb min $&upbmin V, dnb min $&dnbmin V"
.endc
.end
