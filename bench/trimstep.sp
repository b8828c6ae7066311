* giabo trimstep: output error 50 us after TRIM_IN steps from zero to an end of the range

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

* TRIM_IN steps once the start has settled; the rows set trim_to
* KLU solver: the default one's figures in less time (Design notes)
.options klu

.param trim_from=0
.param trim_to=0
.param trim_at=60u
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6)
tran 100n 170u 0 500n

* A window past the end of the run reads 0 with no error, so the run must reach it first.
let tfinal = vecmax(time)
if tfinal < 169.9e-6
  echo "run ended at $&tfinal s, before the final window"
end

* each output before the step, 50 us after it, and at the end
let live = 1
if tfinal < 169.9e-6
  let live = 0
end
let total = 0
let k = 1
while k <= 6
  meas tran before avg i(vl$&k) from=55u to=60u
  meas tran at_read find i(vl$&k) at=110u
  meas tran at_end avg i(vl$&k) from=160u to=170u
  let settle{$&k} = 100 * abs(at_read / at_end - 1)
  let total = total + abs(at_end)
  if (abs(at_end) < 5u) | (abs(at_end) > 60u) | (abs(before) < 5u)
    let live = 0
  end
  let k = k + 1
end
let end_ua = 1e6 * total / 6

* every output live, or no figure
if live = 1
  echo "settle_pct = $&settle1"
  echo "settle_pct = $&settle2"
  echo "settle_pct = $&settle3"
  echo "settle_pct = $&settle4"
  echo "settle_pct = $&settle5"
  echo "settle_pct = $&settle6"
  echo "end_ua = $&end_ua"
else
  echo "an output is outside 5 to 60 uA, so no figure is printed"
end
.endc
.end
