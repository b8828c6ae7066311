* giabo wave_startup: outputs and supply against time for a 1 us ramp from 0 V, written for the datasheet

.include ../cells/giabo.spice
.param vdd=1.8

* the pin EN is tied to the ramping supply through 1 kOhm
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d vdd 0
vtrst trst_d 0 0
vtck tck_d 0 0
vtdi tdi_d 0 0
vtld tld_d 0 0

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd)
tran 50n 150u

* final values 140 to 150 us, past the 100 us that the plot shows
meas tran cross when v(vdd)=1.62 rise=1
let live = 1
let k = 1
while k <= 6
  meas tran final avg i(vl$&k) from=140u to=150u
  if (abs(final) < 10u) | (abs(final) > 40u)
    let live = 0
  end
  let final{$&k} = final
  let k = k + 1
end

* sourced and sunk currents as positive numbers
let ip1 = i(vl1)
let in1 = -i(vl5)
let ip1_error = abs(ip1 / final1 - 1)
let in1_error = abs(in1 / final5 + 1)
meas tran ip1_in when ip1_error=0.01 fall=last
meas tran in1_in when in1_error=0.01 fall=last
let cross_us = 1e6 * cross
let ip1_settle_us = 1e6 * (ip1_in - cross)
let in1_settle_us = 1e6 * (in1_in - cross)
let ip1_ua = 1e6 * final1
let in1_ua = -1e6 * final5

if live = 1
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(vdd) ip1 in1
  echo "cross_us = $&cross_us"
  echo "ip1_settle_us = $&ip1_settle_us"
  echo "in1_settle_us = $&in1_settle_us"
  echo "ip1_ua = $&ip1_ua"
  echo "in1_ua = $&in1_ua"
else
  echo "an output is outside 10 to 40 uA at the end, so no data and no figure are written"
end
.endc
.end
