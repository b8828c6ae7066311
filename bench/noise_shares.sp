* giabo noise shares: each device's share of the output noise power from 10 kHz to 10 MHz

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
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd)

* start-up from zero supply
tran 100n 100u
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

    * each device's share of the noise power
    let total = onoise_total^2
    let output = onoise_total.m.xdut.xbank.xo{$k}.msky130_fd_pr__pfet_01v8_lvt^2
    let cascode = onoise_total.m.xdut.xbank.xoc{$k}.msky130_fd_pr__pfet_01v8_lvt^2
    let filter = 0
    foreach s 1 2 3 4 5 6 7 8
      let filter = filter + onoise_total_r.xdut.xbank.xrf{$s}.rbody^2 + onoise_total_r.xdut.xbank.xrf{$s}.rhead^2
    end
    let bank_reference = onoise_total.m.xdut.xbank.xpr.msky130_fd_pr__pfet_01v8_lvt^2
    let bank_feed = onoise_total.m.xdut.xbank.xnf.msky130_fd_pr__nfet_01v8^2
    let core_xn1 = onoise_total.m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8^2
    let core_xn2 = onoise_total.m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8^2
    let core_xpu = onoise_total.m.xdut.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt^2
    let core_xpw = onoise_total.m.xdut.xcore.xpw.msky130_fd_pr__pfet_01v8_lvt^2
    let core_degeneration = 0
    foreach r xr1 xr2
      let core_degeneration = core_degeneration + onoise_total_r.xdut.xcore.{$r}.rbody^2 + onoise_total_r.xdut.xcore.{$r}.rhead^2
    end
    let core_rs = 0
    foreach r xrs1 xrs2 xrs3 xrs4
      let core_rs = core_rs + onoise_total_r.xdut.xcore.{$r}.rbody^2 + onoise_total_r.xdut.xcore.{$r}.rhead^2
    end
    let listed = output + cascode + filter + bank_reference + bank_feed
    let listed = listed + core_xn1 + core_xn2 + core_xpu + core_xpw + core_degeneration + core_rs
    let inoise_na = 1e6 * onoise_total
    let share_output_pct = 100 * output / total
    let share_cascode_pct = 100 * cascode / total
    let share_filter_pct = 100 * filter / total
    let share_bank_reference_pct = 100 * bank_reference / total
    let share_bank_feed_pct = 100 * bank_feed / total
    let share_core_xn1_pct = 100 * core_xn1 / total
    let share_core_xn2_pct = 100 * core_xn2 / total
    let share_core_xpu_pct = 100 * core_xpu / total
    let share_core_xpw_pct = 100 * core_xpw / total
    let share_core_degeneration_pct = 100 * core_degeneration / total
    let share_core_rs_pct = 100 * core_rs / total
    let share_rest_pct = 100 * (total - listed) / total

    echo "output IP$k"
    if lost
      echo "the operating point of this .noise is not the settled state of the transient"
      echo "inoise_na = failed"
    else
      * every vector of the integrated plot, read by scripts/noise_shares.py
      print all > noise_ip{$k}.txt
      echo "inoise_na = $&inoise_na"
      echo "share_output_pct = $&share_output_pct"
      echo "share_cascode_pct = $&share_cascode_pct"
      echo "share_filter_pct = $&share_filter_pct"
      echo "share_bank_reference_pct = $&share_bank_reference_pct"
      echo "share_bank_feed_pct = $&share_bank_feed_pct"
      echo "share_core_xn1_pct = $&share_core_xn1_pct"
      echo "share_core_xn2_pct = $&share_core_xn2_pct"
      echo "share_core_xpu_pct = $&share_core_xpu_pct"
      echo "share_core_xpw_pct = $&share_core_xpw_pct"
      echo "share_core_degeneration_pct = $&share_core_degeneration_pct"
      echo "share_core_rs_pct = $&share_core_rs_pct"
      echo "share_rest_pct = $&share_rest_pct"
    end
  end

  * sunk outputs
  foreach k 1 2
    noise v(in{$k}) vvdd dec 20 10k 10meg 1

    * operating point against the transient, from the plot that ngspice keeps ahead of the two noise plots
    set noiseplot = $curplot
    setplot previous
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

    * each device's share of the noise power
    let total = onoise_total^2
    let output = onoise_total.m.xdut.xsink.xo{$k}.msky130_fd_pr__nfet_01v8^2
    let cascode = onoise_total.m.xdut.xsink.xoc{$k}.msky130_fd_pr__nfet_01v8^2
    let filter = 0
    foreach s 1 2 3 4 5 6 7 8 9 10
      let filter = filter + onoise_total_r.xdut.xsink.xrf{$s}.rbody^2 + onoise_total_r.xdut.xsink.xrf{$s}.rhead^2
    end
    let sink_reference = onoise_total.m.xdut.xsink.xnr.msky130_fd_pr__nfet_01v8^2
    let sink_feed = onoise_total.m.xdut.xsink.xpf.msky130_fd_pr__pfet_01v8_lvt^2
    let bank_reference = onoise_total.m.xdut.xbank.xpr.msky130_fd_pr__pfet_01v8_lvt^2
    let bank_feed = onoise_total.m.xdut.xbank.xnf.msky130_fd_pr__nfet_01v8^2
    let core_xn1 = onoise_total.m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8^2
    let core_xn2 = onoise_total.m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8^2
    let core_xpu = onoise_total.m.xdut.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt^2
    let core_xpw = onoise_total.m.xdut.xcore.xpw.msky130_fd_pr__pfet_01v8_lvt^2
    let core_degeneration = 0
    foreach r xr1 xr2
      let core_degeneration = core_degeneration + onoise_total_r.xdut.xcore.{$r}.rbody^2 + onoise_total_r.xdut.xcore.{$r}.rhead^2
    end
    let core_rs = 0
    foreach r xrs1 xrs2 xrs3 xrs4
      let core_rs = core_rs + onoise_total_r.xdut.xcore.{$r}.rbody^2 + onoise_total_r.xdut.xcore.{$r}.rhead^2
    end
    let listed = output + cascode + filter + sink_reference + sink_feed + bank_reference + bank_feed
    let listed = listed + core_xn1 + core_xn2 + core_xpu + core_xpw + core_degeneration + core_rs
    let inoise_na = 1e6 * onoise_total
    let share_output_pct = 100 * output / total
    let share_cascode_pct = 100 * cascode / total
    let share_filter_pct = 100 * filter / total
    let share_sink_reference_pct = 100 * sink_reference / total
    let share_sink_feed_pct = 100 * sink_feed / total
    let share_bank_reference_pct = 100 * bank_reference / total
    let share_bank_feed_pct = 100 * bank_feed / total
    let share_core_xn1_pct = 100 * core_xn1 / total
    let share_core_xn2_pct = 100 * core_xn2 / total
    let share_core_xpu_pct = 100 * core_xpu / total
    let share_core_xpw_pct = 100 * core_xpw / total
    let share_core_degeneration_pct = 100 * core_degeneration / total
    let share_core_rs_pct = 100 * core_rs / total
    let share_rest_pct = 100 * (total - listed) / total

    echo "output IN$k"
    if lost
      echo "the operating point of this .noise is not the settled state of the transient"
      echo "inoise_na = failed"
    else
      * every vector of the integrated plot, read by scripts/noise_shares.py
      print all > noise_in{$k}.txt
      echo "inoise_na = $&inoise_na"
      echo "share_output_pct = $&share_output_pct"
      echo "share_cascode_pct = $&share_cascode_pct"
      echo "share_filter_pct = $&share_filter_pct"
      echo "share_sink_reference_pct = $&share_sink_reference_pct"
      echo "share_sink_feed_pct = $&share_sink_feed_pct"
      echo "share_bank_reference_pct = $&share_bank_reference_pct"
      echo "share_bank_feed_pct = $&share_bank_feed_pct"
      echo "share_core_xn1_pct = $&share_core_xn1_pct"
      echo "share_core_xn2_pct = $&share_core_xn2_pct"
      echo "share_core_xpu_pct = $&share_core_xpu_pct"
      echo "share_core_xpw_pct = $&share_core_xpw_pct"
      echo "share_core_degeneration_pct = $&share_core_degeneration_pct"
      echo "share_core_rs_pct = $&share_core_rs_pct"
      echo "share_rest_pct = $&share_rest_pct"
    end
  end
else
  echo "an output is outside 10 to 40 uA, so the loop is not live and no noise is given"
end
.endc
.end
