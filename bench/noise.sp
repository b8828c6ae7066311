* giabo noise: output current noise from 10 kHz to 10 MHz
* No logic acts here, so the block runs with its control outputs held (giabo_held).

.include ../cells/giabo.spice
.param vdd=1.8

* supply ramp and pins, inputs through 1 kOhm with 1 ns edges
* The transient ramps the supply and EN from zero, and every operating point takes the DC values.
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd}) ac 0
vvss vss 0 0
ven en_d 0 dc {vdd} pwl(0 0 1u {vdd})
vtrst trst_d 0 0
vtck tck_d 0 0
vtdi tdi_d 0 0
vtld tld_d 0 0

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness_held.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd)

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
let live = live1 & live2 & live3
set liveplot = $curplot

if live
  * small-signal runs on a flat supply
  * Where gmin and source stepping fail, ngspice finds an operating point by a transient from zero,
  * which would hold a ramped supply at 0 V. Each run keeps its operating point for the check below.
  alter @vvdd[pwl] = [ 0 $&supply 1u $&supply ]
  alter @ven[pwl] = [ 0 $&supply 1u $&supply ]
  optran 1 1 1 100n 100u 0
  option keepopinfo
  * Clear the transient's save list, since .noise writes no data under it.
  delete all

  * sourced outputs
  foreach k 1 2 3 4
    noise v(ip{$k}) vvdd dec 20 10k 10meg 1

    * operating point against the transient, from the plot that ngspice keeps ahead of the two noise plots
    set noiseplot = $curplot
    setplot previous
    set spectrumplot = $curplot
    setplot previous
    let drift1 = abs(i(vl1) / {$liveplot}.settled1 - 1)
    let drift2 = abs(i(vl2) / {$liveplot}.settled2 - 1)
    let drift3 = abs(i(vl3) / {$liveplot}.settled3 - 1)
    let drift4 = abs(i(vl4) / {$liveplot}.settled4 - 1)
    let drift5 = abs(i(vl5) / {$liveplot}.settled5 - 1)
    let drift6 = abs(i(vl6) / {$liveplot}.settled6 - 1)
    let moved = (drift1 gt 1m) | (drift2 gt 1m) | (drift3 gt 1m) | (drift4 gt 1m) | (drift5 gt 1m) | (drift6 gt 1m)
    set noiseop = $curplot
    setplot $noiseplot
    let lost = {$noiseop}.moved

    let inoise_na = 1e6 * onoise_total

    echo "output IP$k"
    if lost
      echo "the operating point of this .noise is not the settled state of the transient"
      echo "inoise_na = failed"
    else
      echo "inoise_na = $&inoise_na"
    end

    * Each kept operating point holds every device's parameters, about 0.9 GB here.
    setplot $liveplot
    destroy $noiseop $spectrumplot $noiseplot
  end

  * sunk outputs
  foreach k 1 2
    noise v(in{$k}) vvdd dec 20 10k 10meg 1

    * operating point against the transient, from the plot that ngspice keeps ahead of the two noise plots
    set noiseplot = $curplot
    setplot previous
    set spectrumplot = $curplot
    setplot previous
    let drift1 = abs(i(vl1) / {$liveplot}.settled1 - 1)
    let drift2 = abs(i(vl2) / {$liveplot}.settled2 - 1)
    let drift3 = abs(i(vl3) / {$liveplot}.settled3 - 1)
    let drift4 = abs(i(vl4) / {$liveplot}.settled4 - 1)
    let drift5 = abs(i(vl5) / {$liveplot}.settled5 - 1)
    let drift6 = abs(i(vl6) / {$liveplot}.settled6 - 1)
    let moved = (drift1 gt 1m) | (drift2 gt 1m) | (drift3 gt 1m) | (drift4 gt 1m) | (drift5 gt 1m) | (drift6 gt 1m)
    set noiseop = $curplot
    setplot $noiseplot
    let lost = {$noiseop}.moved

    let inoise_na = 1e6 * onoise_total

    echo "output IN$k"
    if lost
      echo "the operating point of this .noise is not the settled state of the transient"
      echo "inoise_na = failed"
    else
      echo "inoise_na = $&inoise_na"
    end

    * Each kept operating point holds every device's parameters, about 0.9 GB here.
    setplot $liveplot
    destroy $noiseop $spectrumplot $noiseplot
  end
else
  echo "an output is outside 10 to 40 uA, so the loop is not live and no noise is given"
end
.endc
.end
