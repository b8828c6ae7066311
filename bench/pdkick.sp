* giabo pdkick: power-down current and restart after power-down and kick, through the serial port

.include ../cells/giabo.spice
.param vdd=1.8

vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d vdd 0

* register clear released at 5 us
vtrst trst_d 0 pwl(0 0 5u 0 5.001u {vdd})

* six TCK pulses for each word, rising at n + 0.5 us
vtck tck_d 0 pwl(0 0 60.5u 0 60.501u {vdd} 61u {vdd} 61.001u 0 61.5u 0 61.501u {vdd} 62u {vdd} 62.001u 0
+ 62.5u 0 62.501u {vdd} 63u {vdd} 63.001u 0 63.5u 0 63.501u {vdd} 64u {vdd} 64.001u 0
+ 64.5u 0 64.501u {vdd} 65u {vdd} 65.001u 0 65.5u 0 65.501u {vdd} 66u {vdd} 66.001u 0
+ 110.5u 0 110.501u {vdd} 111u {vdd} 111.001u 0 111.5u 0 111.501u {vdd} 112u {vdd} 112.001u 0
+ 112.5u 0 112.501u {vdd} 113u {vdd} 113.001u 0 113.5u 0 113.501u {vdd} 114u {vdd} 114.001u 0
+ 114.5u 0 114.501u {vdd} 115u {vdd} 115.001u 0 115.5u 0 115.501u {vdd} 116u {vdd} 116.001u 0
+ 180.5u 0 180.501u {vdd} 181u {vdd} 181.001u 0 181.5u 0 181.501u {vdd} 182u {vdd} 182.001u 0
+ 182.5u 0 182.501u {vdd} 183u {vdd} 183.001u 0 183.5u 0 183.501u {vdd} 184u {vdd} 184.001u 0
+ 184.5u 0 184.501u {vdd} 185u {vdd} 185.001u 0 185.5u 0 185.501u {vdd} 186u {vdd} 186.001u 0
+ 210.5u 0 210.501u {vdd} 211u {vdd} 211.001u 0 211.5u 0 211.501u {vdd} 212u {vdd} 212.001u 0
+ 212.5u 0 212.501u {vdd} 213u {vdd} 213.001u 0 213.5u 0 213.501u {vdd} 214u {vdd} 214.001u 0
+ 214.5u 0 214.501u {vdd} 215u {vdd} 215.001u 0 215.5u 0 215.501u {vdd} 216u {vdd} 216.001u 0)

* words, bit 4 first: 01000 (PD) at 65.5 us, 00000 at 115.5 us, 10000 (KICK) at 185.5 us, 00000 at 215.5 us
vtdi tdi_d 0 pwl(0 0 61u 0 61.001u {vdd} 62u {vdd} 62.001u 0 180u 0 180.001u {vdd} 181u {vdd} 181.001u 0)
vtld tld_d 0 pwl(0 0 65u 0 65.001u {vdd} 66u {vdd} 66.001u 0 115u 0 115.001u {vdd} 116u {vdd} 116.001u 0
+ 185u 0 185.001u {vdd} 186u {vdd} 186.001u 0 215u 0 215.001u {vdd} 216u {vdd} 216.001u 0)

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness.sp

* Devices are re-evaluated only when their voltages move, which spares the idle logic.
.options bypass=1

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vvdd)
tran 50n 320u

* power-down current, the whole supply with every output off
meas tran idd_pd avg i(vvdd) from=100u to=110u
let pd_iq_ua = -1e6 * idd_pd

let live = 1
let k = 1
while k <= 7
  meas tran before avg i(vl$&k) from=55u to=60u
  meas tran in_pd avg i(vl$&k) from=100u to=110u
  meas tran in_kick avg i(vl$&k) from=200u to=210u
  let pd_out{$&k} = 1e6 * abs(in_pd)
  let kick_out{$&k} = 1e6 * abs(in_kick)
  if k < 7
    meas tran after_pd find i(vl$&k) at=165.5u
    meas tran after_kick find i(vl$&k) at=265.5u
    meas tran final avg i(vl$&k) from=310u to=320u
    let pd_settle{$&k} = 100 * abs(after_pd / final - 1)
    let kick_settle{$&k} = 100 * abs(after_kick / final - 1)
    if (abs(before) < 10u) | (abs(before) > 40u) | (abs(final) < 10u) | (abs(final) > 40u)
      let live = 0
    end
  end
  let k = k + 1
end

* every output live before and after, or no figure
if live = 1
  echo "pd_iq_ua = $&pd_iq_ua"
  echo "pd_iout_ua = $&pd_out1"
  echo "pd_iout_ua = $&pd_out2"
  echo "pd_iout_ua = $&pd_out3"
  echo "pd_iout_ua = $&pd_out4"
  echo "pd_iout_ua = $&pd_out5"
  echo "pd_iout_ua = $&pd_out6"
  echo "pd_iout_ua = $&pd_out7"
  echo "kick_iout_ua = $&kick_out1"
  echo "kick_iout_ua = $&kick_out2"
  echo "kick_iout_ua = $&kick_out3"
  echo "kick_iout_ua = $&kick_out4"
  echo "kick_iout_ua = $&kick_out5"
  echo "kick_iout_ua = $&kick_out6"
  echo "kick_iout_ua = $&kick_out7"
  echo "pd_settle_pct = $&pd_settle1"
  echo "pd_settle_pct = $&pd_settle2"
  echo "pd_settle_pct = $&pd_settle3"
  echo "pd_settle_pct = $&pd_settle4"
  echo "pd_settle_pct = $&pd_settle5"
  echo "pd_settle_pct = $&pd_settle6"
  echo "kick_settle_pct = $&kick_settle1"
  echo "kick_settle_pct = $&kick_settle2"
  echo "kick_settle_pct = $&kick_settle3"
  echo "kick_settle_pct = $&kick_settle4"
  echo "kick_settle_pct = $&kick_settle5"
  echo "kick_settle_pct = $&kick_settle6"
else
  echo "an output is outside 10 to 40 uA before power-down or at the end, so no figure is printed"
end
.endc
.end
