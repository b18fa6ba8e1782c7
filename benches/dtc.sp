Rudnel reference receiver and DTC
.include spice/dtc.spice
.include sg13g2_stdcell.spice

vsupply vdda 0 {vdd}
vsupply_rx vdda_rx 0 {vdd}
vsupply_load vdda_load 0 {vdd}
vlogic vddl 0 {vdd}
ven en 0 {vdd}

* reference source: 125 MHz, 200 ps edges, 50 ohm and a 1 pF pad
* It starts at mid-swing, the charge that C1 of rx holds at a 50 % duty cycle, so no
* coupling transient has to die out. The points are set in .control.
vsource source 0 pwl(0 {vdd/2} 1n {vdd/2})
rsource source ref_in 50
cpad ref_in 0 1p

xrx ref_in ref en vdda_rx 0 rx
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc

* next stage: the PFD's ref input with its flops held in reset, and the BBPD's clock
xpfd refd 0 0 up upb dn dnb vdda_load 0 pfd
xbbpd 0 refd late vdda_load 0 bbpd
* wire load estimate
cwire refd 0 4f

* code pins from the logic's output cells, each fed through 1 kohm with the inverted bit;
* the levels are set in .control
vcode0 codein0 0 0
vcode1 codein1 0 0
vcode2 codein2 0 0
vcode3 codein3 0 0
vcode4 codein4 0 0
vcode5 codein5 0 0
vcode6 codein6 0 0
rcode0 codein0 codeb0 1k
rcode1 codein1 codeb1 1k
rcode2 codein2 codeb2 1k
rcode3 codein3 codeb3 1k
rcode4 codein4 codeb4 1k
rcode5 codein5 codeb5 1k
rcode6 codein6 codeb6 1k
xcode0 code0 codeb0 vddl 0 sg13g2_inv_1
xcode1 code1 codeb1 vddl 0 sg13g2_inv_1
xcode2 code2 codeb2 vddl 0 sg13g2_inv_1
xcode3 code3 codeb3 vddl 0 sg13g2_inv_1
xcode4 code4 codeb4 vddl 0 sg13g2_inv_1
xcode5 code5 codeb5 vddl 0 sg13g2_inv_1
xcode6 code6 codeb6 vddl 0 sg13g2_inv_1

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

* Code sequence. After six cycles at 64, which let the receiver settle, every swept code comes twice, in two passes over its
* low, middle and high thirds: the first pass steps low, middle, high, so a middle code follows
* a low one, and the second steps low, high, middle, so it follows a high one. Each code thus
* meets two previous codes about a third of the range apart. The list takes every sixteenth
* code for INL and both sides of the carries for DNL.
compose low values 0 1 2 3 4 7 8 15 16
compose middle values 31 32 48 63 64 80 95 96
compose top values 111 112 119 120 123 124 125 126 127
let warm = 6
let count = warm + 2 * (length(low) + length(middle) + length(top))
let sequence = vector(count) * 0 + 64
let position = warm
let pass = 0
while pass lt 2
  let index = 0
  while index lt length(low)
    let sequence[position] = low[index]
    let position = position + 1
    if pass eq 0
      if index lt length(middle)
        let sequence[position] = middle[index]
        let position = position + 1
      end
      let sequence[position] = top[index]
      let position = position + 1
    else
      let sequence[position] = top[index]
      let position = position + 1
      if index lt length(middle)
        let sequence[position] = middle[index]
        let position = position + 1
      end
    end
    let index = index + 1
  end
  let pass = pass + 1
end

* timed rising edge k starts at 5.6 ns + 8 ns k, the falling edge before it 4 ns earlier; the
* code inputs ramp 0.2 ns after the falling edge starts, so the code pins move just after ref
* falls, as from the logic's register on the falling edge of ref
let period = 8e-9
let first_rise = 5.6e-9
let stop = first_rise + (count - 1) * period + 2.6e-9
let reference = vector(6 + 8 * count)
let reference[0] = 0
let reference[1] = vhigh / 2
let reference[2] = 0.1e-9
let reference[3] = vhigh / 2
let reference[4] = 0.2e-9
let reference[5] = vhigh
let cycle = 0
while cycle lt count
  let fall = first_rise + cycle * period - 4e-9
  let rise = first_rise + cycle * period
  let base = 6 + 8 * cycle
  let reference[base] = fall
  let reference[base + 1] = vhigh
  let reference[base + 2] = fall + 0.2e-9
  let reference[base + 3] = 0
  let reference[base + 4] = rise
  let reference[base + 5] = 0
  let reference[base + 6] = rise + 0.2e-9
  let reference[base + 7] = vhigh
  let cycle = cycle + 1
end
alter @vsource[pwl] = reference

let bit = 0
while bit lt 7
  let levels = vector(4 * count)
  let weight = 2 ^ bit
  let levels[0] = 0
  let levels[1] = vhigh * (1 - (floor(sequence[0] / weight) % 2))
  let cycle = 1
  while cycle lt count
    let change = first_rise + cycle * period - 4e-9 + 0.2e-9
    let base = 2 + 4 * (cycle - 1)
    let levels[base] = change
    let levels[base + 1] = vhigh * (1 - (floor(sequence[cycle - 1] / weight) % 2))
    let levels[base + 2] = change + 50e-12
    let levels[base + 3] = vhigh * (1 - (floor(sequence[cycle] / weight) % 2))
    let cycle = cycle + 1
  end
  let levels[base + 4] = stop
  let levels[base + 5] = levels[base + 3]
  alter vcode$&bit pwl = levels
  let bit = bit + 1
end

* each cycle: ref to refd (the DTC), ref_in to ref (the receiver), ref_in to refd, and the
* charge each supply gives from the falling edge before to the one after. The edges are taken
* from just after the falling edge, so an extra refd edge in the low phase reads as a short delay.
tran 15p $&stop
let delays = vector(count) * 0 - 1
let receiver = vector(count) * 0 - 1
let totals = vector(count) * 0 - 1
let charges = vector(count) * 0
let charges_rx = vector(count) * 0
let cycle = 0
while cycle lt count
  let start = first_rise + cycle * period - 3.9e-9
  let fall = start - 0.1e-9
  set start = $&start
  let edge = -1
  meas tran edge trig v(ref) val=$half td=$start rise=1 targ v(refd) val=$half td=$start rise=1
  let delays[cycle] = edge
  let edge = -1
  meas tran edge trig v(ref_in) val=$half td=$start rise=1 targ v(ref) val=$half td=$start rise=1
  let receiver[cycle] = edge
  let edge = -1
  meas tran edge trig v(ref_in) val=$half td=$start rise=1 targ v(refd) val=$half td=$start rise=1
  let totals[cycle] = edge
  if cycle lt count - 1
    let finish = fall + period
    set fall = $&fall
    set finish = $&finish
    meas tran charge integ i(vsupply) from=$fall to=$finish
    meas tran charge_rx integ i(vsupply_rx) from=$fall to=$finish
    let charges[cycle] = charge
    let charges_rx[cycle] = charge_rx
  end
  let cycle = cycle + 1
end
setplot new
let cycle = vector(const.count)
let code = const.sequence
let delay = tran1.delays
let rx_delay = tran1.receiver
let total = tran1.totals
let dtc_power = -tran1.charges * const.vhigh / const.period
let rx_power = -tran1.charges_rx * const.vhigh / const.period
setscale cycle
wrdata dtc_sequence.txt code delay rx_delay total dtc_power rx_power

* supply sensitivity at code 64 held, the reference source unchanged: 20 mV low, nominal and
* 20 mV high; the edge at 5.7 ns follows a full fall and a half period low
setplot const
compose short_times values 0 0.1e-9 0.2e-9 1.6e-9 1.8e-9 5.6e-9 5.8e-9 9.6e-9 9.8e-9
compose short_levels values 0.5 0.5 1 1 0 0 1 1 0
let short = vector(18)
let index = 0
while index lt 9
  let short[2 * index] = short_times[index]
  let short[2 * index + 1] = vhigh * short_levels[index]
  let index = index + 1
end
alter @vsource[pwl] = short
let bit = 0
while bit lt 7
  let weight = 2 ^ bit
  let level = vhigh * (1 - (floor(64 / weight) % 2))
  let held = vector(4)
  let held[0] = 0
  let held[1] = level
  let held[2] = 9e-9
  let held[3] = level
  alter vcode$&bit pwl = held
  let bit = bit + 1
end
let supply_step = vector(3) * 0.02 - 0.02
let supply_delay = vector(3) * 0 - 1
let index = 0
while index lt 3
  setplot const
  let supply = vhigh + supply_step[index]
  alter vsupply dc = $&supply
  alter vsupply_rx dc = $&supply
  alter vsupply_load dc = $&supply
  alter vlogic dc = $&supply
  tran 10p 9n
  let edge = -1
  meas tran edge trig v(ref_in) val=$half td=4.6n rise=1 targ v(refd) val=$half td=5.8n rise=1
  let const.supply_delay[const.index] = edge
  setplot const
  let index = index + 1
end

* en low parks ref low and cuts the receiver's current
alter vsupply dc = $&vhigh
alter vsupply_rx dc = $&vhigh
alter vsupply_load dc = $&vhigh
alter vlogic dc = $&vhigh
alter ven dc = 0
op
let park_level = v(ref)
let park_current = -i(vsupply_rx)
set park_level = $&park_level
set park_current = $&park_current

setplot new
let step = const.supply_step
let delay = const.supply_delay
setscale step
wrdata dtc_supply.txt delay
setplot new
let state = vector(1)
let ref_level = $park_level
let rx_current = $park_current
setscale state
wrdata dtc_park.txt ref_level rx_current
rusage everything
.endc
.end
