* giabo supply: output change over the supply range, and supply rejection at the corner's supply
* No logic acts here, so the block runs with its control outputs held (giabo_held).

.include ../cells/giabo.spice
.param vdd=1.8

* start at the corner's supply, then hold 1.62, 1.8 and 1.98 V with 20 us ramps between
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd} 60u {vdd} 80u 1.62 140u 1.62 160u 1.8 220u 1.8 240u 1.98 300u 1.98) ac 0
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
.include harness_held.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd)
tran 50n 300u 0 1u

let live = 1
let k = 1
while k <= 6
  let sign = 1
  if k > 4
    let sign = -1
  end
  meas tran low avg i(vl$&k) from=135u to=140u
  meas tran mid avg i(vl$&k) from=215u to=220u
  meas tran high avg i(vl$&k) from=295u to=300u
  let low = sign * low
  let mid = sign * mid
  let high = sign * high
  let top = low
  let bottom = low
  if mid > top
    let top = mid
  end
  if high > top
    let top = high
  end
  if mid < bottom
    let bottom = mid
  end
  if high < bottom
    let bottom = high
  end
  let line{$&k} = 100 * (top - bottom) / mid
  if (low < 10u) | (low > 40u) | (high < 10u) | (high > 40u) | (mid < 10u) | (mid > 40u)
    let live = 0
  end
  echo output $&k current at 1.62, 1.8, 1.98 V: $&low $&mid $&high
  let k = k + 1
end

* every output live, or no figure
if live = 1
  echo "line_pct = $&line1"
  echo "line_pct = $&line2"
  echo "line_pct = $&line3"
  echo "line_pct = $&line4"
  echo "line_pct = $&line5"
  echo "line_pct = $&line6"
else
  echo "an output is outside 10 to 40 uA, so no figure is printed"
end

* Supply rejection: each output's current per volt of ripple on VDD, at the corner's supply.
* The pins stay held at 0.7 V and EN follows VDD.
if live = 1
  meas tran settled1 avg i(vl1) from=55u to=60u
  meas tran settled2 avg i(vl2) from=55u to=60u
  meas tran settled3 avg i(vl3) from=55u to=60u
  meas tran settled4 avg i(vl4) from=55u to=60u
  meas tran settled5 avg i(vl5) from=55u to=60u
  meas tran settled6 avg i(vl6) from=55u to=60u
  meas tran supply find v(vdd) at=60u
  set liveplot = $curplot

  * Where gmin and source stepping fail, ngspice finds an operating point by a transient from zero,
  * which would hold a ramped supply at 0 V.
  alter @vvdd[pwl] = [ 0 $&supply 1u $&supply ]
  optran 1 1 1 100n 100u 0
  option keepopinfo
  alter vvdd acmag=1
  ac dec 10 1k 100meg

  * operating point against the transient, from the plot that ngspice keeps ahead of the ac plot
  set acplot = $curplot
  setplot previous
  let moved = 0
  let k = 1
  while k <= 6
    let drift = abs(i(vl$&k) / {$liveplot}.settled$&k - 1)
    if drift gt 1m
      let moved = 1
    end
    let k = k + 1
  end
  set opplot = $curplot
  setplot $acplot

  let lost = {$opplot}.moved
  if lost
    echo "the operating point of the ac run is not the settled state of the transient"
    echo "ripple_ua_v = failed"
  else
    let band = frequency le 1.001meg
    set wr_singlescale
    set wr_vecnames
    let k = 1
    while k <= 6
      let gain = 1e6 * abs(i(vl$&k))
      let ripple = vecmax(gain * band)
      meas ac at10meg find gain at=10meg
      meas ac at100meg find gain at=100meg
      echo output $&k ripple to 1 MHz, at 10 MHz and at 100 MHz in uA/V: $&ripple $&at10meg $&at100meg
      echo "ripple_ua_v = $&ripple"

      * curves of IP1 and IN1 for the datasheet, kept in the run's folder
      if k = 1
        wrdata ripple_ip1.txt gain
      end
      if k = 5
        wrdata ripple_in1.txt gain
      end
      let k = k + 1
    end
  end
end
.endc
.end
