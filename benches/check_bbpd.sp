BBPD check: decisions at +-1 and +-5 ps, offset, clock to late
* run in a folder holding corner.inc (the corner's .lib lines, .param vdd, .temp) and bbpd.spice
.include corner.inc
.include bbpd.spice
.csparam vdd={vdd}

vsup vdda 0 {vdd}
vgnd vssa 0 0

* ck (refd) and d (div): 100 ps edges behind 50 ohm and a pad, then an inverter pair
vck sck 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
vd sd 0 pwl(0 0 1n 0)
rck sck pck 50
rd sd pd 50
cpck pck 0 100f
cpd pd 0 100f
xck1p nck pck vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xck1n nck pck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xck2p ck nck vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xck2n ck nck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd1p nd pd vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd1n nd pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd2p d nd vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd2n d nd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* the PFD's flop input on each line
xpfck 0 ck 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpfd 0 d 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

xbbpd d ck late vdda vssa bbpd
* capture flop input in the logic
xcap 0 late 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.options method=trap
.control
set num_threads=1
let vh = vdd/2
* loop state made before the first tran stays in the const plot that every run can see
let blo = -20
let bhi = 20
let bmid = 0
let pinmid = 0
let j = 0
echo "corner vdd $&vdd"
* cycle 1 primes the latch with the opposite decision (d 100 ps the other way); cycle 2 is judged
echo "source_off_ps pin_off_ps late_cycle1 late_cycle2 ck_to_late_ps"
compose offs values (-5) (-1) 1 5
let k = 0
while k lt 4
  let off = offs[k]
  let sg = 2*(off gt 0) - 1
  let t1 = 2e-9 - sg*100e-12
  let t1b = t1 + 100e-12
  let t2 = 10e-9 + off*1e-12
  let t2b = t2 + 100e-12
  alter @vd[pwl] = [ 0 0 $&t1 0 $&t1b $&vdd 6n $&vdd 6.1n 0 $&t2 0 $&t2b $&vdd ]
  tran 2p 13.4n
  meas tran tck when v(ck)=$&vh rise=2
  meas tran td when v(d)=$&vh rise=2
  meas tran l1 find v(late) at=5.5n
  meas tran l2 find v(late) at=13.3n
  meas tran tl when v(late)=$&vh cross=last
  let pin = (td-tck)*1e12
  let b1 = l1 gt vh
  let b2 = l2 gt vh
  let cq = (tl-tck)*1e12
  echo "$&off $&pin $&b1 $&b2 $&cq"
  let k = k + 1
end
* offset: bisection on the source delay between a late and an early decision
while j lt 10
  let bmid = (blo+bhi)/2
  let t1 = 2e-9 + 100e-12
  let t1b = t1 + 100e-12
  let t2 = 10e-9 + bmid*1e-12
  let t2b = t2 + 100e-12
  alter @vd[pwl] = [ 0 0 $&t1 0 $&t1b $&vdd 6n $&vdd 6.1n 0 $&t2 0 $&t2b $&vdd ]
  tran 2p 13.4n
  meas tran l2 find v(late) at=13.3n
  meas tran tck when v(ck)=$&vh rise=2
  meas tran td when v(d)=$&vh rise=2
  let pinmid = (td-tck)*1e12
  if l2 gt vh
    let bhi = bmid
  else
    let blo = bmid
  end
  let j = j + 1
end
echo "offset: decision flips at d $&pinmid ps after ck at the pins (source delay bracket $&blo to $&bhi ps)"
.endc
.end
