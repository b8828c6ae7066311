* giabo dip: output error 50 us after the supply returns from a dip

.include ../cells/giabo.spice
.param vdd=1.8

* Up from 0 V, then 5 us at 0.4 V and 20 us at 1.0 V, each dip with 1 us edges.
* The supply is back at 77 us and at 152 us, and each return is read 50 us later.
vvdd vdd 0 pwl(0 0 1u {vdd} 70u {vdd} 71u 0.4 76u 0.4 77u {vdd} 130u {vdd} 131u 1.0 151u 1.0 152u {vdd})
vvss vss 0 0
ven en_d vdd 0
vtrst trst_d 0 0
vtck tck_d 0 0
vtdi tdi_d 0 0
vtld tld_d 0 0

* KLU solver: the default one's figures in less time (Design notes)
.options klu

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd) v(xdut.fast)
tran 50n 302u 0 500n

* time the bypass is on after each return
meas tran fast_deep integ v(xdut.fast) from=77u to=127u
meas tran fast_shallow integ v(xdut.fast) from=152u to=202u
meas tran vdd_final avg v(vdd) from=292u to=302u
let bypass_deep_us = 1e6 * fast_deep / vdd_final
let bypass_shallow_us = 1e6 * fast_shallow / vdd_final
echo "bypass_deep_us = $&bypass_deep_us"
echo "bypass_shallow_us = $&bypass_shallow_us"

* each output at both reads against its value 140 to 150 us after the second return
let live = 1
let deep = 0
let shallow = 0
let k = 1
while k <= 6
  meas tran at_deep find i(vl$&k) at=127u
  meas tran at_shallow find i(vl$&k) at=202u
  meas tran at_end avg i(vl$&k) from=292u to=302u
  if (abs(at_end) < 5u) | (abs(at_end) > 60u)
    let live = 0
  else
    let error_deep = 100 * abs(at_deep / at_end - 1)
    let error_shallow = 100 * abs(at_shallow / at_end - 1)
    if error_deep > deep
      let deep = error_deep
    end
    if error_shallow > shallow
      let shallow = error_shallow
    end
  end
  let k = k + 1
end
let worst = deep
if shallow > deep
  let worst = shallow
end

* every output live, or no figure
if live = 1
  echo "settle_deep_pct = $&deep"
  echo "settle_shallow_pct = $&shallow"
  echo "settle_pct = $&worst"
else
  echo "an output is outside 5 to 60 uA at the end, so no figure is printed"
end
.endc
.end
