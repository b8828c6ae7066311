* giabo testmux: test-pin tracking and output disturbance on selection changes

.include ../cells/giabo.spice
.param vdd=1.8

* supply ramp and enable, inputs through 1 kOhm with 1 ns edges
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 pwl(0 0 1u {vdd})

* TRST_N clears both registers through power-up and is released at 40 us
vtrst trst_d 0 pwl(0 0 40u 0 40.001u {vdd})

* serial loads every 66 us from 92 us: thirteen shift edges, then a load edge with TLD high
* The TLD edge of load k is at 105.5 us + (k - 1) 66 us, and the dwell after it is 60 us.
* The first load waits 100 us, because at slow_cold the sunk outputs are still settling by about
* 0.1 % at 65 us.
vtck tck_d 0 pwl(0 0 92u 0
+ 92.5u 0 92.501u {vdd} 93u {vdd} 93.001u 0 93.5u 0 93.501u {vdd} 94u {vdd} 94.001u 0
+ 94.5u 0 94.501u {vdd} 95u {vdd} 95.001u 0 95.5u 0 95.501u {vdd} 96u {vdd} 96.001u 0
+ 96.5u 0 96.501u {vdd} 97u {vdd} 97.001u 0 97.5u 0 97.501u {vdd} 98u {vdd} 98.001u 0
+ 98.5u 0 98.501u {vdd} 99u {vdd} 99.001u 0 99.5u 0 99.501u {vdd} 100u {vdd} 100.001u 0
+ 100.5u 0 100.501u {vdd} 101u {vdd} 101.001u 0 101.5u 0 101.501u {vdd} 102u {vdd} 102.001u 0
+ 102.5u 0 102.501u {vdd} 103u {vdd} 103.001u 0 103.5u 0 103.501u {vdd} 104u {vdd} 104.001u 0
+ 104.5u 0 104.501u {vdd} 105u {vdd} 105.001u 0 105.5u 0 105.501u {vdd} 106u {vdd} 106.001u 0
+ 158u 0) r=92u
vtld tld_d 0 pwl(0 0 92u 0 105u 0 105.001u {vdd} 106u {vdd} 106.001u 0 158u 0) r=92u

* time grid: a corner every 250 ns through the 10 us after each load, where the disturbance peaks
* ngspice steps at every source corner and takes short steps after each, so elsewhere the run
* may take 1 us steps.
vgrid grid 0 pwl(0 0 92u 0
+ 105.5u 0 105.75u 0 106u 0 106.25u 0 106.5u 0 106.75u 0 107u 0 107.25u 0 107.5u 0 107.75u 0
+ 108u 0 108.25u 0 108.5u 0 108.75u 0 109u 0 109.25u 0 109.5u 0 109.75u 0 110u 0 110.25u 0
+ 110.5u 0 110.75u 0 111u 0 111.25u 0 111.5u 0 111.75u 0 112u 0 112.25u 0 112.5u 0 112.75u 0
+ 113u 0 113.25u 0 113.5u 0 113.75u 0 114u 0 114.25u 0 114.5u 0 114.75u 0 115u 0 115.25u 0
+ 115.5u 0
+ 158u 0) r=92u

* words bit 12 first, eight zeros (TEN and TRIM) and then {KICK, PD, SEL[2:0]}: SEL = 1, 2, 3, 4, 5, 6, 0
vtdi tdi_d 0 pwl(0 0
+ 104u 0 104.001u {vdd} 105u {vdd} 105.001u 0
+ 169u 0 169.001u {vdd} 170u {vdd} 170.001u 0
+ 235u 0 235.001u {vdd} 237u {vdd} 237.001u 0
+ 300u 0 300.001u {vdd} 301u {vdd} 301.001u 0
+ 366u 0 366.001u {vdd} 367u {vdd} 367.001u 0
+ 368u 0 368.001u {vdd} 369u {vdd} 369.001u 0
+ 432u 0 432.001u {vdd} 434u {vdd} 434.001u 0)

* KLU solver: the default one's figures in less time (Design notes)
.options klu

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7)
tran 100n 562u 0 1u

* A .meas window past the end of the run reads 0 with no error, so we check that the run reaches
* the end of the last window (561.5 us) first.
let tfinal = vecmax(time)
let alive = 1
if tfinal < 561.5e-6
  echo "run ended at $&tfinal s, before the last window"
  let alive = 0
end

* outputs before the first load, within the main_corners range
* A failed measure keeps any old value, so each result is zeroed first.
foreach out vl1 vl2 vl3 vl4 vl5 vl6
  let idle = 0
  meas tran idle avg i($out) from=95u to=100u
  let idle_ua = 1e6 * abs(idle)
  echo "$out before the first load: $&idle_ua uA"
  if idle_ua < 10
    let alive = 0
  end
  if idle_ua > 40
    let alive = 0
  end
end

* and again at the end of the run
foreach out vl1 vl2 vl3 vl4 vl5 vl6
  let last = 0
  meas tran last avg i($out) from=556.5u to=561.5u
  let last_ua = 1e6 * abs(last)
  if last_ua < 10
    let alive = 0
  end
  if last_ua > 40
    let alive = 0
  end
end

if alive = 0
  echo "an output is outside 10 to 40 uA or the run is short, so no figure is printed"
else

* test-pin current against the selected output over the last 5 us of each dwell
* track_pct is printed as a magnitude, since either sign counts against the limit.
  let k = 1
  foreach out vl1 vl2 vl3 vl4 vl5 vl6
    let tedge = 105.5e-6 + 66e-6 * (k - 1)
    let tread = tedge + 55e-6
    let tend = tedge + 60e-6
    let itest = 0
    let iout = 0
    meas tran itest avg i(vl7) from=$&tread to=$&tend
    meas tran iout avg i($out) from=$&tread to=$&tend
    let track_signed_pct = 100 * (itest / iout - 1)
    let track_pct = abs(track_signed_pct)
    echo "track_signed_pct = $&track_signed_pct"
    echo "track_pct = $&track_pct"
    let k = k + 1
  end

* peak change of each functional output from each TLD edge to 60 us after it
  let k = 1
  while k <= 7
    let tedge = 105.5e-6 + 66e-6 * (k - 1)
    let tbefore = tedge - 2e-6
    let tend = tedge + 60e-6
    foreach out vl1 vl2 vl3 vl4 vl5 vl6
      let before = 0
      let high = 0
      let low = 0
      meas tran before avg i($out) from=$&tbefore to=$&tedge
      meas tran high max i($out) from=$&tedge to=$&tend
      meas tran low min i($out) from=$&tedge to=$&tend
      let rise = abs(high - before)
      let fall = abs(low - before)
      let disturb_pct = 100 * rise / abs(before)
      if fall > rise
        let disturb_pct = 100 * fall / abs(before)
      end
      echo "disturb_pct = $&disturb_pct"
    end
    let k = k + 1
  end
end
.endc
.end
