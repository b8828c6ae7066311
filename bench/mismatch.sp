* giabo mismatch: pair differences of the six settled outputs, one sample a run

.include ../cells/giabo.spice
.param vdd=1.8

* supply ramp and pins, inputs through 1 kOhm with 1 ns edges
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 pwl(0 0 1u {vdd})
ren en_d en 1k
vtrst trst_d 0 0
rtrst trst_d trst 1k
vtck tck_d 0 0
rtck tck_d tck 1k
vtdi tdi_d 0 0
rtdi tdi_d tdi 1k
vtld tld_d 0 0
rtld tld_d tld 1k

xdut vdd vss en tck tdi tld trst tdo ip1 ip2 ip3 ip4 in1 in2 itest giabo

* next stages held at 0.7 V through 1 kOhm, 1 pF at each pin
vl1 l1 0 0.7
vl2 l2 0 0.7
vl3 l3 0 0.7
vl4 l4 0 0.7
vl5 l5 0 0.7
vl6 l6 0 0.7
vl7 l7 0 0.7
rl1 ip1 l1 1k noisy=0
rl2 ip2 l2 1k noisy=0
rl3 ip3 l3 1k noisy=0
rl4 ip4 l4 1k noisy=0
rl5 in1 l5 1k noisy=0
rl6 in2 l6 1k noisy=0
rl7 itest l7 1k noisy=0
cl1 ip1 0 1p
cl2 ip2 0 1p
cl3 ip3 0 1p
cl4 ip4 0 1p
cl5 in1 0 1p
cl6 in2 0 1p
cl7 itest 0 1p
ctdo tdo 0 5f

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6)
tran 20n 100u

* settled window, sunk currents taken positive
* A failed measure keeps any old value, so each result is zeroed first and then fails the range check.
let p1 = 0
let p2 = 0
let p3 = 0
let p4 = 0
let n1 = 0
let n2 = 0
meas tran p1 avg i(vl1) from=90u to=100u
meas tran p2 avg i(vl2) from=90u to=100u
meas tran p3 avg i(vl3) from=90u to=100u
meas tran p4 avg i(vl4) from=90u to=100u
meas tran n1 avg i(vl5) from=90u to=100u
meas tran n2 avg i(vl6) from=90u to=100u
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
end
.endc
.end
