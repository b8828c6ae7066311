* giabo stability: loop gain of the core at the break between VGN and VGNI
* No logic acts here, so the block runs with its control outputs held (giabo_held).

.include ../cells/giabo.spice
.param vdd=1.8

* supply ramp and pins, inputs through 1 kOhm with 1 ns edges
* The transient ramps the supply and EN from zero, and every operating point takes the DC values.
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 dc {vdd} pwl(0 0 1u {vdd})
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
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd) v(vgn) v(vgni) i(vtian)
save v(xdut.xcore.ns)

* start-up from zero supply
tran 100n 100u 0 1u
meas tran settled1 avg i(vl1) from=90u to=100u
meas tran settled2 avg i(vl2) from=90u to=100u
meas tran settled3 avg i(vl3) from=90u to=100u
meas tran settled4 avg i(vl4) from=90u to=100u
meas tran settled5 avg i(vl5) from=90u to=100u
meas tran settled6 avg i(vl6) from=90u to=100u
meas tran supply find v(vdd) at=100u
let iout1 = 1e6 * settled1
let iout2 = 1e6 * settled2
let iout3 = 1e6 * settled3
let iout4 = 1e6 * settled4
let iout5 = -1e6 * settled5
let iout6 = -1e6 * settled6
let live1 = (iout1 ge 10) & (iout1 le 40) & (iout2 ge 10) & (iout2 le 40)
let live2 = (iout3 ge 10) & (iout3 le 40) & (iout4 ge 10) & (iout4 le 40)
let live3 = (iout5 ge 10) & (iout5 le 40) & (iout6 ge 10) & (iout6 le 40)
* the drop across Rs, about 0.1 V when the core runs at 10 uA, shows the core branch itself live
* It is read from nets, since devices are renumbered in an extracted core.
let rs_drop = v(vdd) - v(xdut.xcore.ns)
meas tran rs_avg avg rs_drop from=90u to=100u
let core_rs_mv = 1000 * rs_avg
let live4 = (core_rs_mv ge 30) & (core_rs_mv le 400)
echo "core_rs_mv = $&core_rs_mv"
let live = live1 & live2 & live3 & live4
set liveplot = $curplot

if live
  echo "iout_ua = $&iout1"
  echo "iout_ua = $&iout2"
  echo "iout_ua = $&iout3"
  echo "iout_ua = $&iout4"
  echo "iout_ua = $&iout5"
  echo "iout_ua = $&iout6"

  * small-signal runs on a flat supply
  * Where gmin and source stepping fail, ngspice finds an operating point by a transient from zero,
  * which would hold a ramped supply at 0 V. Each run keeps its operating point for the check below.
  alter @vvdd[pwl] = [ 0 $&supply 1u $&supply ]
  alter @ven[pwl] = [ 0 $&supply 1u $&supply ]
  optran 1 1 1 100n 100u 0
  option keepopinfo

  * voltage injection
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 20 1 1g
  let vdrive = v(vgn)
  let vload = v(vgni)
  set voltageplot = $curplot

  * operating point against the transient, from the plot that ngspice keeps ahead of the ac plot
  setplot previous
  let drift1 = abs(i(vl1) / {$liveplot}.settled1 - 1)
  let drift2 = abs(i(vl2) / {$liveplot}.settled2 - 1)
  let drift3 = abs(i(vl3) / {$liveplot}.settled3 - 1)
  let drift4 = abs(i(vl4) / {$liveplot}.settled4 - 1)
  let drift5 = abs(i(vl5) / {$liveplot}.settled5 - 1)
  let drift6 = abs(i(vl6) / {$liveplot}.settled6 - 1)
  let moved = (drift1 gt 1m) | (drift2 gt 1m) | (drift3 gt 1m) | (drift4 gt 1m) | (drift5 gt 1m) | (drift6 gt 1m)
  set voltageop = $curplot

  * current injection
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 20 1 1g
  let iload = i(vtian)
  set currentplot = $curplot

  * operating point against the transient, from the plot that ngspice keeps ahead of the ac plot
  setplot previous
  let drift1 = abs(i(vl1) / {$liveplot}.settled1 - 1)
  let drift2 = abs(i(vl2) / {$liveplot}.settled2 - 1)
  let drift3 = abs(i(vl3) / {$liveplot}.settled3 - 1)
  let drift4 = abs(i(vl4) / {$liveplot}.settled4 - 1)
  let drift5 = abs(i(vl5) / {$liveplot}.settled5 - 1)
  let drift6 = abs(i(vl6) / {$liveplot}.settled6 - 1)
  let moved = (drift1 gt 1m) | (drift2 gt 1m) | (drift3 gt 1m) | (drift4 gt 1m) | (drift5 gt 1m) | (drift6 gt 1m)
  set currentop = $curplot
  setplot $currentplot

  * loop gain from both injections
  let tv = -{$voltageplot}.vdrive / {$voltageplot}.vload
  let ti = (1 - iload) / iload
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  let gain = db(tloop)
  let loop_gain_db = vecmax(gain)
  let loop_gain_dc_db = gain[0]
  let lost = {$voltageop}.moved | {$currentop}.moved
  if lost
    echo "an operating point of the ac runs is not the settled state of the transient"
    echo "loop_gain_db = failed"
  else
    echo "loop_gain_db = $&loop_gain_db"
    echo "loop_gain_dc_db = $&loop_gain_dc_db"
  end
else
  echo "an output is outside 10 to 40 uA, so the loop is not live and no loop gain is given"
end
.endc
.end
