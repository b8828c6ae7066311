* giabo main: settled output currents, supply current and start-up branch current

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
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vvdd)
save @m.xdut.xtop.xcore.xss.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xtop.xcore.xi1.msky130_fd_pr__nfet_01v8[id]
tran 20n 100u

* settled window
meas tran ip1 avg i(vl1) from=90u to=100u
meas tran ip2 avg i(vl2) from=90u to=100u
meas tran ip3 avg i(vl3) from=90u to=100u
meas tran ip4 avg i(vl4) from=90u to=100u
meas tran in1 avg i(vl5) from=90u to=100u
meas tran in2 avg i(vl6) from=90u to=100u
meas tran idd avg i(vvdd) from=90u to=100u
let isense = abs(@m.xdut.xtop.xcore.xss.msky130_fd_pr__pfet_01v8_lvt[id])
let iinject = abs(@m.xdut.xtop.xcore.xi1.msky130_fd_pr__nfet_01v8[id])
meas tran isense_avg avg isense from=90u to=100u
meas tran iinject_avg avg iinject from=90u to=100u

* figures in uA
let iout1 = 1e6 * ip1
let iout2 = 1e6 * ip2
let iout3 = 1e6 * ip3
let iout4 = 1e6 * ip4
let iout5 = -1e6 * in1
let iout6 = -1e6 * in2
let iq_ua = 1e6 * (-idd - ip1 - ip2 - ip3 - ip4)
let istart_ua = 1e6 * (isense_avg + iinject_avg)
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
else
  echo "an output is outside 10 to 40 uA, so no figure is printed"
end
.endc
.end
