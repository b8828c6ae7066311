* giabo pdkick: power-down current and restart after power-down and kick, through the test port

.include ../cells/giabo.spice
.param vdd=1.8

vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d vdd 0

* TRST_N releases the registers at 5 us, and each 1 us low pulse from 115.5 us and from 215.5 us
* clears PD and KICK, as a tester clears the register
vtrst trst_d 0 pwl(0 0 5u 0 5.001u {vdd} 115.5u {vdd} 115.501u 0 116.5u 0 116.501u {vdd}
+ 215.5u {vdd} 215.501u 0 216.5u 0 216.501u {vdd})

* Loads, bit n shifted on a TCK edge rising at n + 0.5 us: the register holds zero, so PD needs the
* four bits 1000 (edges at 61.5 to 64.5 us) and KICK the five bits 10000 (180.5 to 184.5 us), each
* loaded on the next edge with TLD high (65.5 us and 185.5 us) with TEN, TRIM and SEL at zero. No TCK
* edge falls in the power-down and kick reads at 100 to 110 us and 200 to 210 us, so the register's
* clock current is no part of the quiescent current.
vtck tck_d 0 pwl(0 0 61u 0
+ 61.5u 0 61.501u {vdd} 62u {vdd} 62.001u 0 62.5u 0 62.501u {vdd} 63u {vdd} 63.001u 0
+ 63.5u 0 63.501u {vdd} 64u {vdd} 64.001u 0 64.5u 0 64.501u {vdd} 65u {vdd} 65.001u 0
+ 65.5u 0 65.501u {vdd} 66u {vdd} 66.001u 0
+ 180.5u 0 180.501u {vdd} 181u {vdd} 181.001u 0 181.5u 0 181.501u {vdd} 182u {vdd} 182.001u 0
+ 182.5u 0 182.501u {vdd} 183u {vdd} 183.001u 0 183.5u 0 183.501u {vdd} 184u {vdd} 184.001u 0
+ 184.5u 0 184.501u {vdd} 185u {vdd} 185.001u 0 185.5u 0 185.501u {vdd} 186u {vdd} 186.001u 0)
vtdi tdi_d 0 pwl(0 0 61u 0 61.001u {vdd} 62u {vdd} 62.001u 0 180u 0 180.001u {vdd} 181u {vdd} 181.001u 0)
vtld tld_d 0 pwl(0 0 65u 0 65.001u {vdd} 66u {vdd} 66.001u 0 185u 0 185.001u {vdd} 186u {vdd} 186.001u 0)

* KLU solver: the default one's figures in less time (Design notes)
.options klu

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
