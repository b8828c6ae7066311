* giabo gmrs: gm of the core's unit PMOS times Rs, and its change from the typical value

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
* typical gm times Rs, read by this bench at tt and 27 C
* Record it again whenever the core changes, since gm_rs is taken against it.
let gm_rs_typical = 1.11941

save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd) v(xdut.xtop.xcore.ns)
save @m.xdut.xtop.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt[gm] @r.xdut.xtop.xcore.xrs4.rbody[i]
tran 100n 100u

* settled window
meas tran ip1 avg i(vl1) from=90u to=100u
meas tran ip2 avg i(vl2) from=90u to=100u
meas tran ip3 avg i(vl3) from=90u to=100u
meas tran ip4 avg i(vl4) from=90u to=100u
meas tran in1 avg i(vl5) from=90u to=100u
meas tran in2 avg i(vl6) from=90u to=100u
let vrs = v(vdd) - v(xdut.xtop.xcore.ns)
let irs = abs(@r.xdut.xtop.xcore.xrs4.rbody[i])
let gm = @m.xdut.xtop.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt[gm]
meas tran vrs_avg avg vrs from=90u to=100u
meas tran irs_avg avg irs from=90u to=100u
meas tran gm_avg avg gm from=90u to=100u

* live loop only
let iout1 = 1e6 * ip1
let iout2 = 1e6 * ip2
let iout3 = 1e6 * ip3
let iout4 = 1e6 * ip4
let iout5 = -1e6 * in1
let iout6 = -1e6 * in2
let live1 = (iout1 ge 10) & (iout1 le 40) & (iout2 ge 10) & (iout2 le 40)
let live2 = (iout3 ge 10) & (iout3 le 40) & (iout4 ge 10) & (iout4 le 40)
let live3 = (iout5 ge 10) & (iout5 le 40) & (iout6 ge 10) & (iout6 le 40)
* the current in Rs is the core's branch current, which feeds the bank at a ratio of 2
let live4 = (2e6 * irs_avg ge 10) & (2e6 * irs_avg le 40)
let live = live1 & live2 & live3 & live4

if live
  let rs_kohm = 1e-3 * vrs_avg / irs_avg
  let gm_us = 1e6 * gm_avg
  let gm_rs = gm_avg * vrs_avg / irs_avg
  let dev_pct = 100 * (gm_rs / gm_rs_typical - 1)
  echo "gm_us = $&gm_us"
  echo "rs_kohm = $&rs_kohm"
  echo "gm_rs = $&gm_rs"
  echo "dev_pct = $&dev_pct"
else
  echo "an output or twice the current in Rs is outside 10 to 40 uA, so no gm times Rs is given"
end
.endc
.end
