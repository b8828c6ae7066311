* giabo main: settled output currents, their spread, supply and start-up current, coupling between outputs

.include ../cells/giabo.spice
.param vdd=1.8

* supply ramp and pins, inputs through 1 kOhm with 1 ns edges
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 pwl(0 0 1u {vdd})
vtrst trst_d 0 0
vtck tck_d 0 0
vtdi tdi_d 0 0
vtld tld_d 0 0
ren en_d en 1k
rtrst trst_d trst 1k
rtck tck_d tck 1k
rtdi tdi_d tdi 1k
rtld tld_d tld 1k

* TRIM_IN through 1 kOhm, as fuses drive it: trim_from until trim_at, then trim_to
* KLU solver: the default one's figures in less time (Design notes)
.options klu

.param trim_from=0
.param trim_to=0
.param trim_at=1
.func trim_bit(code, k) {floor((code + 128) / pow(2, k)) - 2 * floor((code + 128) / pow(2, k + 1))}
vtrim0 trim_d0 0 pwl(0 {vdd * trim_bit(trim_from, 0)} {trim_at} {vdd * trim_bit(trim_from, 0)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 0)})
vtrim1 trim_d1 0 pwl(0 {vdd * trim_bit(trim_from, 1)} {trim_at} {vdd * trim_bit(trim_from, 1)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 1)})
vtrim2 trim_d2 0 pwl(0 {vdd * trim_bit(trim_from, 2)} {trim_at} {vdd * trim_bit(trim_from, 2)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 2)})
vtrim3 trim_d3 0 pwl(0 {vdd * trim_bit(trim_from, 3)} {trim_at} {vdd * trim_bit(trim_from, 3)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 3)})
vtrim4 trim_d4 0 pwl(0 {vdd * trim_bit(trim_from, 4)} {trim_at} {vdd * trim_bit(trim_from, 4)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 4)})
vtrim5 trim_d5 0 pwl(0 {vdd * trim_bit(trim_from, 5)} {trim_at} {vdd * trim_bit(trim_from, 5)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 5)})
vtrim6 trim_d6 0 pwl(0 {vdd * trim_bit(trim_from, 6)} {trim_at} {vdd * trim_bit(trim_from, 6)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 6)})
rtrim0 trim_d0 trim0 1k
rtrim1 trim_d1 trim1 1k
rtrim2 trim_d2 trim2 1k
rtrim3 trim_d3 trim3 1k
rtrim4 trim_d4 trim4 1k
rtrim5 trim_d5 trim5 1k
rtrim6 trim_d6 trim6 1k

* the product top, as an integrator places it
xdut vdd vss en tck tdi tld trst trim0 trim1 trim2 trim3 trim4 trim5 trim6 tdo ip1 ip2 ip3 ip4 in1 in2 itest giabo

* next stages held at 0.7 V through 1 kOhm, 1 pF at each pin
* After the settled window IP1's next stage steps to 0.2 V and back, then IN1's to 1.2 V and back.
vl1 l1 0 pwl(0 0.7 100u 0.7 100.001u 0.2 100.5u 0.2 100.501u 0.7)
vl2 l2 0 0.7
vl3 l3 0 0.7
vl4 l4 0 0.7
vl5 l5 0 pwl(0 0.7 101u 0.7 101.001u 1.2 101.5u 1.2 101.501u 0.7)
vl6 l6 0 0.7
vl7 l7 0 0.7
rl1 ip1 l1 1k
rl2 ip2 l2 1k
rl3 ip3 l3 1k
rl4 ip4 l4 1k
rl5 in1 l5 1k
rl6 in2 l6 1k
rl7 itest l7 1k
cl1 ip1 0 1p
cl2 ip2 0 1p
cl3 ip3 0 1p
cl4 ip4 0 1p
cl5 in1 0 1p
cl6 in2 0 1p
cl7 itest 0 1p
ctdo tdo 0 5f

* time grid: a corner every 40 ns from 99.8 us, where the coupling windows are read
* ngspice steps at every source corner and takes short steps after each, so the windows step at
* about 20 ns while the settling before them takes steps of up to 500 ns.
vgrid grid 0 pwl(0 0 99.8u 0 99.84u 0) r=99.8u

* start-up current, read on a second copy whose start-up devices have their own supply
* The product top ties that supply to VDD inside, so its own start-up current cannot be told apart.
vvddo vddo 0 pwl(0 0 1u {vdd})
vstart vddo vdds 0
xopen vddo vdds vss en tck tdi tld trst trim0 trim1 trim2 trim3 trim4 trim5 trim6 tdoo op1 op2 op3 op4 on1 on2 otest og og giabo_open
vlop lop 0 0.7
vlon lon 0 0.7
ro1 op1 lop 1k
ro2 op2 lop 1k
ro3 op3 lop 1k
ro4 op4 lop 1k
ro5 on1 lon 1k
ro6 on2 lon 1k
ro7 otest lon 1k
co1 op1 0 1p
co2 op2 0 1p
co3 op3 0 1p
co4 op4 0 1p
co5 on1 0 1p
co6 on2 0 1p
co7 otest 0 1p
ctdoo tdoo 0 5f

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vvdd) i(vstart) i(vlop) i(vlon)
tran 20n 102u 0 500n

* settled window
meas tran ip1 avg i(vl1) from=90u to=100u
meas tran ip2 avg i(vl2) from=90u to=100u
meas tran ip3 avg i(vl3) from=90u to=100u
meas tran ip4 avg i(vl4) from=90u to=100u
meas tran in1 avg i(vl5) from=90u to=100u
meas tran in2 avg i(vl6) from=90u to=100u
meas tran idd avg i(vvdd) from=90u to=100u
meas tran istart avg i(vstart) from=90u to=100u
meas tran isource avg i(vlop) from=90u to=100u
meas tran isink avg i(vlon) from=90u to=100u

* figures in uA
let iout1 = 1e6 * ip1
let iout2 = 1e6 * ip2
let iout3 = 1e6 * ip3
let iout4 = 1e6 * ip4
let iout5 = -1e6 * in1
let iout6 = -1e6 * in2
let iq_ua = 1e6 * (-idd - ip1 - ip2 - ip3 - ip4)
let istart_ua = 1e6 * istart

* spread of the six outputs against their mean
let imax = iout1
let imin = iout1
let isum = 0
let k = 1
while k <= 6
  let ik = iout$&k
  if ik > imax
    let imax = ik
  end
  if ik < imin
    let imin = ik
  end
  let isum = isum + ik
  let k = k + 1
end
let spread_pct = 100 * (imax - imin) / (isum / 6)

* Charge moved into each other output by each edge of a stepped pin, largest within 100 ns
* of the edge. The current before the edge is the reference.
let edges = vector(4)
let edges[0] = 100u
let edges[1] = 100.5u
let edges[2] = 101u
let edges[3] = 101.5u
let stepped = vector(4)
let stepped[0] = 1
let stepped[1] = 1
let stepped[2] = 5
let stepped[3] = 5
let worst = vector(6) * 0
let e = 0
while e < 4
  let t0 = edges[e]
  let tb = t0 - 100n
  let t1 = t0 + 100n
  let win = (time ge t0) & (time le t1)
  let k = 1
  while k <= 6
    if k ne stepped[e]
      meas tran before avg i(vl$&k) from=$&tb to=$&t0
      let q = integ((i(vl$&k) - before) * win)
      let qk = 1e15 * vecmax(abs(q))
      if qk > worst[k - 1]
        let worst[k - 1] = qk
      end
    end
    let k = k + 1
  end
  let e = e + 1
end

* every output live, or no figure
let live = 1
if (iout1 < 10) | (iout1 > 40) | (iout2 < 10) | (iout2 > 40) | (iout3 < 10) | (iout3 > 40)
  let live = 0
end
if (iout4 < 10) | (iout4 > 40) | (iout5 < 10) | (iout5 > 40) | (iout6 < 10) | (iout6 > 40)
  let live = 0
end
if (isource < 40u) | (isource > 160u) | (-isink < 20u) | (-isink > 80u)
  let live = 0
end
if live = 1
  echo "iout_ua = $&iout1"
  echo "iout_ua = $&iout2"
  echo "iout_ua = $&iout3"
  echo "iout_ua = $&iout4"
  echo "iout_ua = $&iout5"
  echo "iout_ua = $&iout6"
  echo "iq_ua = $&iq_ua"
  echo "istart_ua = $&istart_ua"
  echo "spread_pct = $&spread_pct"

  let k = 0
  while k < 6
    let qk = worst[k]
    echo "coupling_fc = $&qk"
    let k = k + 1
  end
else
  echo "an output of either copy is outside 10 to 40 uA, so no figure is printed"
end
.endc
.end
