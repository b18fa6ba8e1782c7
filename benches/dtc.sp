Rudnel reference receiver and DTC
.include spice/dtc.spice

vsupply vdda 0 {vdd}
vsupply_rx vdda_rx 0 {vdd}
vsupply_load vdda_load 0 {vdd}
ven en 0 {vdd}

* reference source: 125 MHz, 200 ps edges, 50 ohm and a 1 pF pad
* It starts at mid-swing, the charge that C1 of rx holds at a 50 % duty cycle, so no
* coupling transient has to die out. The measured edge at 5.7 ns follows a full-swing fall
* and a half period low, which leaves the DTC's floating plates where a running clock does.
vsource source 0 pwl(0 {vdd/2} 0.1n {vdd/2} 0.2n {vdd} 1.6n {vdd} 1.8n 0 5.6n 0 5.8n {vdd} 9.6n {vdd} 9.8n 0 13.6n 0 13.8n {vdd} 17.6n {vdd})
rsource source ref_in 50
cpad ref_in 0 1p

xrx ref_in ref en vdda_rx 0 rx
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc

* next stage: the PFD's ref input with its flops held in reset, and the BBPD's clock
xpfd refd 0 0 up upb dn dnb vdda_load 0 pfd
xbbpd 0 refd late vdda_load 0 bbpd
* wire load estimate
cwire refd 0 4f

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_level = v(vdda)
let half_level = v(vdda) / 2
set high = $&supply_level
set half = $&half_level
setplot const
let vhigh = $high

* every eighth code for INL, both sides of the carries for DNL
compose sweep_codes values 0 1 2 3 4 7 8 15 16 24 31 32 40 48 56 63 64 72 80 88 95 96 104 111 112 119 120 123 124 125 126 127
let points = length(sweep_codes)
let sweep_delay = vector(points) * 0 - 1
let supply_step = vector(3) * 0.02 - 0.02
let supply_delay = vector(3) * 0 - 1
let cycle_dtc_power = vector(2) * 0 - 1
let cycle_rx_power = vector(2) * 0 - 1
let cycle_delay = vector(2) * 0 - 1
let cycle_rx_delay = vector(2) * 0 - 1

let index = 0
while index < points
  setplot const
  let rest = sweep_codes[index]
  let bit = 0
  while bit < 7
    let level = vhigh * (rest % 2)
    alter vcode$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  tran 10p 9n
  meas tran edge trig v(ref_in) val=$half td=4.6n rise=1 targ v(refd) val=$half td=5.8n rise=1
  let const.sweep_delay[const.index] = edge
  setplot const
  let index = index + 1
end

* power over one full cycle at codes 0 and 127, the receiver's delay, and the next edge as a
* check of the first
let index = 0
while index < 2
  setplot const
  let level = vhigh * index
  let bit = 0
  while bit < 7
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  tran 10p 16.5n
  meas tran edge trig v(ref_in) val=$half td=12.6n rise=1 targ v(refd) val=$half td=13.8n rise=1
  meas tran rx_edge trig v(ref_in) val=$half td=12.6n rise=1 targ v(ref) val=$half td=12.6n rise=1
  meas tran charge integ i(vsupply) from=5.7n to=13.7n
  meas tran charge_rx integ i(vsupply_rx) from=5.7n to=13.7n
  let const.cycle_delay[const.index] = edge
  let const.cycle_rx_delay[const.index] = rx_edge
  let const.cycle_dtc_power[const.index] = -charge * const.vhigh / 8n
  let const.cycle_rx_power[const.index] = -charge_rx * const.vhigh / 8n
  setplot const
  let index = index + 1
end

* supply sensitivity at code 64, the reference source unchanged
alter vcode6 dc = $&vhigh
let bit = 0
while bit < 6
  alter vcode$&bit dc = 0
  let bit = bit + 1
end
let index = 0
while index < 3
  setplot const
  let supply = vhigh + supply_step[index]
  alter vsupply dc = $&supply
  alter vsupply_rx dc = $&supply
  alter vsupply_load dc = $&supply
  tran 10p 9n
  meas tran edge trig v(ref_in) val=$half td=4.6n rise=1 targ v(refd) val=$half td=5.8n rise=1
  let const.supply_delay[const.index] = edge
  setplot const
  let index = index + 1
end

* en low parks ref low and cuts the receiver's current
alter vsupply dc = $&vhigh
alter vsupply_rx dc = $&vhigh
alter vsupply_load dc = $&vhigh
alter ven dc = 0
op
let park_level = v(ref)
let park_current = -i(vsupply_rx)
set park_level = $&park_level
set park_current = $&park_current

setplot new
let code = const.sweep_codes
let delay = const.sweep_delay
setscale code
wrdata dtc_codes.txt delay
setplot new
let step = const.supply_step
let delay = const.supply_delay
setscale step
wrdata dtc_supply.txt delay
setplot new
let code = vector(2) * 127
let delay = const.cycle_delay
let rx_delay = const.cycle_rx_delay
let dtc_power = const.cycle_dtc_power
let rx_power = const.cycle_rx_power
setscale code
wrdata dtc_power.txt delay rx_delay dtc_power rx_power
setplot new
let state = vector(1)
let ref_level = $park_level
let rx_current = $park_current
setscale state
wrdata dtc_park.txt ref_level rx_current
rusage everything
.endc
.end
