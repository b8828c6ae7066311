* giabo main: settled output currents, their spread, supply current and start-up current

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

.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vvdd) i(vstart)
tran 20n 100u

* settled window
meas tran ip1 avg i(vl1) from=90u to=100u
meas tran ip2 avg i(vl2) from=90u to=100u
meas tran ip3 avg i(vl3) from=90u to=100u
meas tran ip4 avg i(vl4) from=90u to=100u
meas tran in1 avg i(vl5) from=90u to=100u
meas tran in2 avg i(vl6) from=90u to=100u
meas tran idd avg i(vvdd) from=90u to=100u
meas tran istart avg i(vstart) from=90u to=100u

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

* every output live, or no figure
let live = 1
if (iout1 < 10) | (iout1 > 40) | (iout2 < 10) | (iout2 > 40) | (iout3 < 10) | (iout3 > 40)
  let live = 0
end
if (iout4 < 10) | (iout4 > 40) | (iout5 < 10) | (iout5 > 40) | (iout6 < 10) | (iout6 > 40)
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
else
  echo "an output is outside 10 to 40 uA, so no figure is printed"
end
.endc
.end
