* giabo supply: output change over the supply range

.include ../cells/giabo.spice
.param vdd=1.8

* start at the corner's supply, then hold 1.62, 1.8 and 1.98 V with 20 us ramps between
vvdd vdd 0 pwl(0 0 1u {vdd} 60u {vdd} 80u 1.62 140u 1.62 160u 1.8 220u 1.8 240u 1.98 300u 1.98)
vvss vss 0 0
ven en_d vdd 0
vtrst trst_d 0 0
vtck tck_d 0 0
vtdi tdi_d 0 0
vtld tld_d 0 0

.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6)
tran 50n 300u

let live = 1
let k = 1
while k <= 6
  let sign = 1
  if k > 4
    let sign = -1
  end
  meas tran low avg i(vl$&k) from=135u to=140u
  meas tran mid avg i(vl$&k) from=215u to=220u
  meas tran high avg i(vl$&k) from=295u to=300u
  let low = sign * low
  let mid = sign * mid
  let high = sign * high
  let top = low
  let bottom = low
  if mid > top
    let top = mid
  end
  if high > top
    let top = high
  end
  if mid < bottom
    let bottom = mid
  end
  if high < bottom
    let bottom = high
  end
  let line{$&k} = 100 * (top - bottom) / mid
  if (low < 10u) | (low > 40u) | (high < 10u) | (high > 40u) | (mid < 10u) | (mid > 40u)
    let live = 0
  end
  echo output $&k current at 1.62, 1.8, 1.98 V: $&low $&mid $&high
  let k = k + 1
end

* every output live, or no figure
if live = 1
  echo "line_pct = $&line1"
  echo "line_pct = $&line2"
  echo "line_pct = $&line3"
  echo "line_pct = $&line4"
  echo "line_pct = $&line5"
  echo "line_pct = $&line6"
else
  echo "an output is outside 10 to 40 uA, so no figure is printed"
end
.endc
.end
