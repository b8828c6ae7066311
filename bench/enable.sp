* giabo enable: output error 50 us after EN rises on a settled supply

.include ../cells/giabo.spice
.param vdd=1.8

* EN rises at 20 us, and again after 1 us low at 200 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 pwl(0 0 20u 0 20.001u {vdd} 200u {vdd} 200.001u 0 201u 0 201.001u {vdd})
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
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6)
save v(xdut.fast) v(xdut.xbank.vpf) v(xdut.xsink.vnf)
tran 50n 351u 0 500n

* first enable read at 70 us against 170 to 180 us; the 1 us low case is read at 251 us against 341 to 351 us
let live = 1
let k = 1
while k <= 6
  meas tran first find i(vl$&k) at=70u
  meas tran first_final avg i(vl$&k) from=170u to=180u
  meas tran again find i(vl$&k) at=251u
  meas tran again_final avg i(vl$&k) from=341u to=351u
  let settle{$&k} = 100 * abs(first / first_final - 1)
  let resettle{$&k} = 100 * abs(again / again_final - 1)
  if (abs(first_final) < 10u) | (abs(first_final) > 40u) | (abs(again_final) < 10u) | (abs(again_final) > 40u)
    let live = 0
  end
  let k = k + 1
end

* filtered gates when each bypass ends
meas tran bypass_first when v(xdut.fast)=0.9 fall=1
meas tran bypass_again when v(xdut.fast)=0.9 fall=last
meas tran vpf_first find v(xdut.xbank.vpf) at=bypass_first
meas tran vnf_first find v(xdut.xsink.vnf) at=bypass_first
meas tran vpf_again find v(xdut.xbank.vpf) at=bypass_again
meas tran vnf_again find v(xdut.xsink.vnf) at=bypass_again
meas tran vpf_final avg v(xdut.xbank.vpf) from=170u to=180u
meas tran vnf_final avg v(xdut.xsink.vnf) from=170u to=180u
let bypass_first_us = 1e6 * (bypass_first - 20u)
let bypass_again_us = 1e6 * (bypass_again - 201u)
let vpf_error_first_mv = 1000 * (vpf_first - vpf_final)
let vnf_error_first_mv = 1000 * (vnf_first - vnf_final)
let vpf_error_again_mv = 1000 * (vpf_again - vpf_final)
let vnf_error_again_mv = 1000 * (vnf_again - vnf_final)
echo "bypass_after_enable_us = $&bypass_first_us"
echo "bypass_after_reenable_us = $&bypass_again_us"
echo "vpf_error_bypass_end_mv = $&vpf_error_first_mv"
echo "vnf_error_bypass_end_mv = $&vnf_error_first_mv"
echo "vpf_error_rebypass_end_mv = $&vpf_error_again_mv"
echo "vnf_error_rebypass_end_mv = $&vnf_error_again_mv"

* every output live, or no figure
if live = 1
  echo "settle_pct = $&settle1"
  echo "settle_pct = $&settle2"
  echo "settle_pct = $&settle3"
  echo "settle_pct = $&settle4"
  echo "settle_pct = $&settle5"
  echo "settle_pct = $&settle6"
  echo "resettle_pct = $&resettle1"
  echo "resettle_pct = $&resettle2"
  echo "resettle_pct = $&resettle3"
  echo "resettle_pct = $&resettle4"
  echo "resettle_pct = $&resettle5"
  echo "resettle_pct = $&resettle6"
else
  echo "an output is outside 10 to 40 uA at the end, so no figure is printed"
end
.endc
.end
