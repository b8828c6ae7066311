* giabo startup: output error 50 us after a ramp from 0 V crosses 1.62 V

.include ../cells/giabo.spice
.param vdd=1.8
.param tramp=1u

* the pin EN is tied to the ramping supply through 1 kOhm
* Corners every tenth of the ramp hold the steps to a tenth of it while it rises.
vvdd vdd 0 pwl(0 0 {0.1 * tramp} {0.1 * vdd} {0.2 * tramp} {0.2 * vdd} {0.3 * tramp} {0.3 * vdd} {0.4 * tramp} {0.4 * vdd} {0.5 * tramp} {0.5 * vdd} {0.6 * tramp} {0.6 * vdd} {0.7 * tramp} {0.7 * vdd} {0.8 * tramp} {0.8 * vdd} {0.9 * tramp} {0.9 * vdd} {tramp} {vdd})
vvss vss 0 0
ven en_d vdd 0
vtrst trst_d 0 0
vtck tck_d 0 0
vtdi tdi_d 0 0
vtld tld_d 0 0

* read time, computed so that a ramp ending at 1.62 V is read from its end
vread tread 0 {tramp * 1.62 / vdd + 50u}

* KLU solver: the default one's figures in less time (Design notes)
.options klu

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(tread) v(vdd)
save v(xdut.fast) v(xdut.xbank.vpf) v(xdut.xsink.vnf) v(xdut.xcore.sd)
tran 50n 300u 0 500n

* the final value is taken 100 us after the read
let read = v(tread)[0]
let final_from = read + 90u
let final_to = read + 100u
let read_us = 1e6 * read
echo "tread_us = $&read_us"
meas tran bypass_end when v(xdut.fast)=0.9 fall=last
meas tran vpf_end find v(xdut.xbank.vpf) at=bypass_end
meas tran vnf_end find v(xdut.xsink.vnf) at=bypass_end
meas tran vdd_end find v(vdd) at=bypass_end
meas tran vpf_final avg v(xdut.xbank.vpf) from=$&final_from to=$&final_to
meas tran vnf_final avg v(xdut.xsink.vnf) from=$&final_from to=$&final_to
meas tran vdd_final avg v(vdd) from=$&final_from to=$&final_to
meas tran vpf_read find v(xdut.xbank.vpf) at=$&read
meas tran vdd_read find v(vdd) at=$&read
let headroom_end_mv = 1000 * (vdd_end - vpf_end)
let headroom_read_mv = 1000 * (vdd_read - vpf_read)
let vpf_error_mv = 1000 * ((vdd_end - vpf_end) - (vdd_final - vpf_final))
let vnf_error_mv = 1000 * (vnf_end - vnf_final)
meas tran detect when v(xdut.xcore.sd)=0.6 rise=last
meas tran detect_vdd find v(vdd) at=detect
let bypass_end_us = 1e6 * bypass_end
echo "bypass_end_us = $&bypass_end_us"
echo "supply_detect_v = $&detect_vdd"
echo "vdd_minus_vpf_bypass_end_mv = $&headroom_end_mv"
echo "vdd_minus_vpf_read_mv = $&headroom_read_mv"
echo "vpf_error_bypass_end_mv = $&vpf_error_mv"
echo "vnf_error_bypass_end_mv = $&vnf_error_mv"

* each output at the read against its final value
let live = 1
let k = 1
while k <= 6
  meas tran at_read find i(vl$&k) at=$&read
  meas tran at_end avg i(vl$&k) from=$&final_from to=$&final_to
  let settle{$&k} = 100 * abs(at_read / at_end - 1)
  if (abs(at_end) < 5u) | (abs(at_end) > 60u)
    let live = 0
  end
  let k = k + 1
end

* every output live, or no figure
if live = 1
  echo "settle_pct = $&settle1"
  echo "settle_pct = $&settle2"
  echo "settle_pct = $&settle3"
  echo "settle_pct = $&settle4"
  echo "settle_pct = $&settle5"
  echo "settle_pct = $&settle6"
else
  echo "an output is outside 5 to 60 uA at the end, so no figure is printed"
end
.endc
.end
