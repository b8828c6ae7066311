* giabo mismatch: pair differences of the six settled outputs and their start-up error, one sample a run
* No logic acts here, so the block runs with its control outputs held (giabo_held).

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

* KLU solver: the default one's figures in less time (Design notes)
.options klu

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness_held.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd)
tran 100n 150u 0 250n

* settled window, sunk currents taken positive
* A failed measure keeps any old value, so each result is zeroed first and then fails the range check.
let p1 = 0
let p2 = 0
let p3 = 0
let p4 = 0
let n1 = 0
let n2 = 0
meas tran p1 avg i(vl1) from=140u to=150u
meas tran p2 avg i(vl2) from=140u to=150u
meas tran p3 avg i(vl3) from=140u to=150u
meas tran p4 avg i(vl4) from=140u to=150u
meas tran n1 avg i(vl5) from=140u to=150u
meas tran n2 avg i(vl6) from=140u to=150u
let n1 = -n1
let n2 = -n2

* every output within the main_corners range
let alive = 1
foreach out p1 p2 p3 p4 n1 n2
  let iout_ua = 1e6 * $out
  echo "$out settled at $&iout_ua uA"
  if iout_ua < 10
    let alive = 0
  end
  if iout_ua > 40
    let alive = 0
  end
end

* pair differences in percent of the pair mean
if alive = 0
  echo "an output is outside 10 to 40 uA, so no figure is printed"
else
  let d_p1_p2 = 200 * (p1 - p2) / (p1 + p2)
  let d_p1_p3 = 200 * (p1 - p3) / (p1 + p3)
  let d_p1_p4 = 200 * (p1 - p4) / (p1 + p4)
  let d_p2_p3 = 200 * (p2 - p3) / (p2 + p3)
  let d_p2_p4 = 200 * (p2 - p4) / (p2 + p4)
  let d_p3_p4 = 200 * (p3 - p4) / (p3 + p4)
  let d_n1_n2 = 200 * (n1 - n2) / (n1 + n2)
  let d_p1_n1 = 200 * (p1 - n1) / (p1 + n1)
  let d_p1_n2 = 200 * (p1 - n2) / (p1 + n2)
  let d_p2_n1 = 200 * (p2 - n1) / (p2 + n1)
  let d_p2_n2 = 200 * (p2 - n2) / (p2 + n2)
  let d_p3_n1 = 200 * (p3 - n1) / (p3 + n1)
  let d_p3_n2 = 200 * (p3 - n2) / (p3 + n2)
  let d_p4_n1 = 200 * (p4 - n1) / (p4 + n1)
  let d_p4_n2 = 200 * (p4 - n2) / (p4 + n2)
  echo "d_p1_p2 = $&d_p1_p2"
  echo "d_p1_p3 = $&d_p1_p3"
  echo "d_p1_p4 = $&d_p1_p4"
  echo "d_p2_p3 = $&d_p2_p3"
  echo "d_p2_p4 = $&d_p2_p4"
  echo "d_p3_p4 = $&d_p3_p4"
  echo "d_n1_n2 = $&d_n1_n2"
  echo "d_p1_n1 = $&d_p1_n1"
  echo "d_p1_n2 = $&d_p1_n2"
  echo "d_p2_n1 = $&d_p2_n1"
  echo "d_p2_n2 = $&d_p2_n2"
  echo "d_p3_n1 = $&d_p3_n1"
  echo "d_p3_n2 = $&d_p3_n2"
  echo "d_p4_n1 = $&d_p4_n1"
  echo "d_p4_n2 = $&d_p4_n2"

* error 50 us after the 1 us ramp crosses 1.62 V, against the settled value
  meas tran supply find v(vdd) at=149u
  let tread = 1u * 1.62 / supply + 50u
  let k = 1
  while k <= 6
    let at_read = 0
    meas tran at_read find i(vl$&k) at=$&tread
    let final = p1
    if k = 2
      let final = p2
    end
    if k = 3
      let final = p3
    end
    if k = 4
      let final = p4
    end
    if k = 5
      let final = -n1
    end
    if k = 6
      let final = -n2
    end
    let settle_pct = 100 * abs(at_read / final - 1)
    echo "settle_pct = $&settle_pct"
    let k = k + 1
  end
end
.endc
.end
