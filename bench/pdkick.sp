* giabo pdkick: power-down current and restart after power-down and kick, through the serial port

.include ../cells/giabo.spice
.param vdd=1.8

vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d vdd 0

* register clear released at 5 us
vtrst trst_d 0 pwl(0 0 5u 0 5.001u {vdd})

* thirteen shift pulses and one load pulse for each word, rising at n + 0.5 us. The words that clear
* PD and KICK are shifted in right after the word before them loads (66.5 to 78.5 us and 186.5 to
* 198.5 us), so no TCK edge falls in the power-down and kick reads at 100 to 110 us and 200 to 210 us:
* the register's clock current is no part of the quiescent current.
vtck tck_d 0 pwl(0 0 52u 0
+ 52.5u 0 52.501u {vdd} 53u {vdd} 53.001u 0 53.5u 0 53.501u {vdd} 54u {vdd} 54.001u 0
+ 54.5u 0 54.501u {vdd} 55u {vdd} 55.001u 0 55.5u 0 55.501u {vdd} 56u {vdd} 56.001u 0
+ 56.5u 0 56.501u {vdd} 57u {vdd} 57.001u 0 57.5u 0 57.501u {vdd} 58u {vdd} 58.001u 0
+ 58.5u 0 58.501u {vdd} 59u {vdd} 59.001u 0 59.5u 0 59.501u {vdd} 60u {vdd} 60.001u 0
+ 60.5u 0 60.501u {vdd} 61u {vdd} 61.001u 0 61.5u 0 61.501u {vdd} 62u {vdd} 62.001u 0
+ 62.5u 0 62.501u {vdd} 63u {vdd} 63.001u 0 63.5u 0 63.501u {vdd} 64u {vdd} 64.001u 0
+ 64.5u 0 64.501u {vdd} 65u {vdd} 65.001u 0 65.5u 0 65.501u {vdd} 66u {vdd} 66.001u 0
+ 66.5u 0 66.501u {vdd} 67u {vdd} 67.001u 0 67.5u 0 67.501u {vdd} 68u {vdd} 68.001u 0
+ 68.5u 0 68.501u {vdd} 69u {vdd} 69.001u 0 69.5u 0 69.501u {vdd} 70u {vdd} 70.001u 0
+ 70.5u 0 70.501u {vdd} 71u {vdd} 71.001u 0 71.5u 0 71.501u {vdd} 72u {vdd} 72.001u 0
+ 72.5u 0 72.501u {vdd} 73u {vdd} 73.001u 0 73.5u 0 73.501u {vdd} 74u {vdd} 74.001u 0
+ 74.5u 0 74.501u {vdd} 75u {vdd} 75.001u 0 75.5u 0 75.501u {vdd} 76u {vdd} 76.001u 0
+ 76.5u 0 76.501u {vdd} 77u {vdd} 77.001u 0 77.5u 0 77.501u {vdd} 78u {vdd} 78.001u 0
+ 78.5u 0 78.501u {vdd} 79u {vdd} 79.001u 0 115.5u 0 115.501u {vdd} 116u {vdd} 116.001u 0
+ 172.5u 0 172.501u {vdd} 173u {vdd} 173.001u 0 173.5u 0 173.501u {vdd} 174u {vdd} 174.001u 0
+ 174.5u 0 174.501u {vdd} 175u {vdd} 175.001u 0 175.5u 0 175.501u {vdd} 176u {vdd} 176.001u 0
+ 176.5u 0 176.501u {vdd} 177u {vdd} 177.001u 0 177.5u 0 177.501u {vdd} 178u {vdd} 178.001u 0
+ 178.5u 0 178.501u {vdd} 179u {vdd} 179.001u 0 179.5u 0 179.501u {vdd} 180u {vdd} 180.001u 0
+ 180.5u 0 180.501u {vdd} 181u {vdd} 181.001u 0 181.5u 0 181.501u {vdd} 182u {vdd} 182.001u 0
+ 182.5u 0 182.501u {vdd} 183u {vdd} 183.001u 0 183.5u 0 183.501u {vdd} 184u {vdd} 184.001u 0
+ 184.5u 0 184.501u {vdd} 185u {vdd} 185.001u 0 185.5u 0 185.501u {vdd} 186u {vdd} 186.001u 0
+ 186.5u 0 186.501u {vdd} 187u {vdd} 187.001u 0 187.5u 0 187.501u {vdd} 188u {vdd} 188.001u 0
+ 188.5u 0 188.501u {vdd} 189u {vdd} 189.001u 0 189.5u 0 189.501u {vdd} 190u {vdd} 190.001u 0
+ 190.5u 0 190.501u {vdd} 191u {vdd} 191.001u 0 191.5u 0 191.501u {vdd} 192u {vdd} 192.001u 0
+ 192.5u 0 192.501u {vdd} 193u {vdd} 193.001u 0 193.5u 0 193.501u {vdd} 194u {vdd} 194.001u 0
+ 194.5u 0 194.501u {vdd} 195u {vdd} 195.001u 0 195.5u 0 195.501u {vdd} 196u {vdd} 196.001u 0
+ 196.5u 0 196.501u {vdd} 197u {vdd} 197.001u 0 197.5u 0 197.501u {vdd} 198u {vdd} 198.001u 0
+ 198.5u 0 198.501u {vdd} 199u {vdd} 199.001u 0 215.5u 0 215.501u {vdd} 216u {vdd} 216.001u 0)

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
