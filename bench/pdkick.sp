* giabo pdkick: power-down current and restart after power-down and kick, through the serial port

.include ../cells/giabo.spice
.param vdd=1.8

vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d vdd 0

* register clear released at 5 us
vtrst trst_d 0 pwl(0 0 5u 0 5.001u {vdd})

* fourteen TCK pulses for each word, rising at n + 0.5 us
vtck tck_d 0 pwl(0 0 52u 0
+ 52.5u 0 52.501u {vdd} 53u {vdd} 53.001u 0 53.5u 0 53.501u {vdd} 54u {vdd} 54.001u 0
+ 54.5u 0 54.501u {vdd} 55u {vdd} 55.001u 0 55.5u 0 55.501u {vdd} 56u {vdd} 56.001u 0
+ 56.5u 0 56.501u {vdd} 57u {vdd} 57.001u 0 57.5u 0 57.501u {vdd} 58u {vdd} 58.001u 0
+ 58.5u 0 58.501u {vdd} 59u {vdd} 59.001u 0 59.5u 0 59.501u {vdd} 60u {vdd} 60.001u 0
+ 60.5u 0 60.501u {vdd} 61u {vdd} 61.001u 0 61.5u 0 61.501u {vdd} 62u {vdd} 62.001u 0
+ 62.5u 0 62.501u {vdd} 63u {vdd} 63.001u 0 63.5u 0 63.501u {vdd} 64u {vdd} 64.001u 0
+ 64.5u 0 64.501u {vdd} 65u {vdd} 65.001u 0 65.5u 0 65.501u {vdd} 66u {vdd} 66.001u 0
+ 102.5u 0 102.501u {vdd} 103u {vdd} 103.001u 0 103.5u 0 103.501u {vdd} 104u {vdd} 104.001u 0
+ 104.5u 0 104.501u {vdd} 105u {vdd} 105.001u 0 105.5u 0 105.501u {vdd} 106u {vdd} 106.001u 0
+ 106.5u 0 106.501u {vdd} 107u {vdd} 107.001u 0 107.5u 0 107.501u {vdd} 108u {vdd} 108.001u 0
+ 108.5u 0 108.501u {vdd} 109u {vdd} 109.001u 0 109.5u 0 109.501u {vdd} 110u {vdd} 110.001u 0
+ 110.5u 0 110.501u {vdd} 111u {vdd} 111.001u 0 111.5u 0 111.501u {vdd} 112u {vdd} 112.001u 0
+ 112.5u 0 112.501u {vdd} 113u {vdd} 113.001u 0 113.5u 0 113.501u {vdd} 114u {vdd} 114.001u 0
+ 114.5u 0 114.501u {vdd} 115u {vdd} 115.001u 0 115.5u 0 115.501u {vdd} 116u {vdd} 116.001u 0
+ 172.5u 0 172.501u {vdd} 173u {vdd} 173.001u 0 173.5u 0 173.501u {vdd} 174u {vdd} 174.001u 0
+ 174.5u 0 174.501u {vdd} 175u {vdd} 175.001u 0 175.5u 0 175.501u {vdd} 176u {vdd} 176.001u 0
+ 176.5u 0 176.501u {vdd} 177u {vdd} 177.001u 0 177.5u 0 177.501u {vdd} 178u {vdd} 178.001u 0
+ 178.5u 0 178.501u {vdd} 179u {vdd} 179.001u 0 179.5u 0 179.501u {vdd} 180u {vdd} 180.001u 0
+ 180.5u 0 180.501u {vdd} 181u {vdd} 181.001u 0 181.5u 0 181.501u {vdd} 182u {vdd} 182.001u 0
+ 182.5u 0 182.501u {vdd} 183u {vdd} 183.001u 0 183.5u 0 183.501u {vdd} 184u {vdd} 184.001u 0
+ 184.5u 0 184.501u {vdd} 185u {vdd} 185.001u 0 185.5u 0 185.501u {vdd} 186u {vdd} 186.001u 0
+ 202.5u 0 202.501u {vdd} 203u {vdd} 203.001u 0 203.5u 0 203.501u {vdd} 204u {vdd} 204.001u 0
+ 204.5u 0 204.501u {vdd} 205u {vdd} 205.001u 0 205.5u 0 205.501u {vdd} 206u {vdd} 206.001u 0
+ 206.5u 0 206.501u {vdd} 207u {vdd} 207.001u 0 207.5u 0 207.501u {vdd} 208u {vdd} 208.001u 0
+ 208.5u 0 208.501u {vdd} 209u {vdd} 209.001u 0 209.5u 0 209.501u {vdd} 210u {vdd} 210.001u 0
+ 210.5u 0 210.501u {vdd} 211u {vdd} 211.001u 0 211.5u 0 211.501u {vdd} 212u {vdd} 212.001u 0
+ 212.5u 0 212.501u {vdd} 213u {vdd} 213.001u 0 213.5u 0 213.501u {vdd} 214u {vdd} 214.001u 0
+ 214.5u 0 214.501u {vdd} 215u {vdd} 215.001u 0 215.5u 0 215.501u {vdd} 216u {vdd} 216.001u 0)

* words bit 12 first, eight zeros (TEN and TRIM) ahead of {KICK, PD, SEL}: 01000 (PD) at 65.5 us, 00000 at 115.5 us,
* 10000 (KICK) at 185.5 us, 00000 at 215.5 us
vtdi tdi_d 0 pwl(0 0 61u 0 61.001u {vdd} 62u {vdd} 62.001u 0 180u 0 180.001u {vdd} 181u {vdd} 181.001u 0)
vtld tld_d 0 pwl(0 0 65u 0 65.001u {vdd} 66u {vdd} 66.001u 0 115u 0 115.001u {vdd} 116u {vdd} 116.001u 0
+ 185u 0 185.001u {vdd} 186u {vdd} 186.001u 0 215u 0 215.001u {vdd} 216u {vdd} 216.001u 0)

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vvdd)
tran 50n 320u 0 250n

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
