* giabo testtrack: test-pin current against IP1 and IN1, one sample of mismatch a run

.include ../cells/giabo.spice
.param vdd=1.8

vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 pwl(0 0 1u {vdd})

* TRST_N released at 20 us
vtrst trst_d 0 pwl(0 0 20u 0 20.001u {vdd})

* two loads, thirteen shift edges and a load edge each, TLD edges at 45.5 us and 105.5 us. The second
* word is shifted in right after the first loads (46.5 to 58.5 us), so no TCK edge falls in the reads
* at 90 to 95 us and 145 to 150 us, as a tester reads with the clock stopped.
vtck tck_d 0 pwl(0 0 32u 0
+ 32.5u 0 32.501u {vdd} 33u {vdd} 33.001u 0 33.5u 0 33.501u {vdd} 34u {vdd} 34.001u 0
+ 34.5u 0 34.501u {vdd} 35u {vdd} 35.001u 0 35.5u 0 35.501u {vdd} 36u {vdd} 36.001u 0
+ 36.5u 0 36.501u {vdd} 37u {vdd} 37.001u 0 37.5u 0 37.501u {vdd} 38u {vdd} 38.001u 0
+ 38.5u 0 38.501u {vdd} 39u {vdd} 39.001u 0 39.5u 0 39.501u {vdd} 40u {vdd} 40.001u 0
+ 40.5u 0 40.501u {vdd} 41u {vdd} 41.001u 0 41.5u 0 41.501u {vdd} 42u {vdd} 42.001u 0
+ 42.5u 0 42.501u {vdd} 43u {vdd} 43.001u 0 43.5u 0 43.501u {vdd} 44u {vdd} 44.001u 0
+ 44.5u 0 44.501u {vdd} 45u {vdd} 45.001u 0 45.5u 0 45.501u {vdd} 46u {vdd} 46.001u 0
+ 46.5u 0 46.501u {vdd} 47u {vdd} 47.001u 0 47.5u 0 47.501u {vdd} 48u {vdd} 48.001u 0
+ 48.5u 0 48.501u {vdd} 49u {vdd} 49.001u 0 49.5u 0 49.501u {vdd} 50u {vdd} 50.001u 0
+ 50.5u 0 50.501u {vdd} 51u {vdd} 51.001u 0 51.5u 0 51.501u {vdd} 52u {vdd} 52.001u 0
+ 52.5u 0 52.501u {vdd} 53u {vdd} 53.001u 0 53.5u 0 53.501u {vdd} 54u {vdd} 54.001u 0
+ 54.5u 0 54.501u {vdd} 55u {vdd} 55.001u 0 55.5u 0 55.501u {vdd} 56u {vdd} 56.001u 0
+ 56.5u 0 56.501u {vdd} 57u {vdd} 57.001u 0 57.5u 0 57.501u {vdd} 58u {vdd} 58.001u 0
+ 58.5u 0 58.501u {vdd} 59u {vdd} 59.001u 0 105.5u 0 105.501u {vdd} 106u {vdd} 106.001u 0)
vtld tld_d 0 pwl(0 0 45u 0 45.001u {vdd} 46u {vdd} 46.001u 0
+ 105u 0 105.001u {vdd} 106u {vdd} 106.001u 0)

* words bit 12 first, eight zeros (TEN and TRIM) and then {KICK, PD, SEL[2:0]}: SEL = 1 (IP1), then SEL = 5 (IN1)
vtdi tdi_d 0 pwl(0 0 44u 0 44.001u {vdd} 45u {vdd} 45.001u 0
+ 56u 0 56.001u {vdd} 57u {vdd} 57.001u 0 58u 0 58.001u {vdd} 59u {vdd} 59.001u 0)

.param trim_from=0
.param trim_to=0
.param trim_at=1
.include harness.sp

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7)
tran 100n 150u 0 1u

* the run must reach the last window, since a window past its end reads 0
let alive = 1
if vecmax(time) < 149.9e-6
  let alive = 0
end

* every output live in both windows
foreach out vl1 vl2 vl3 vl4 vl5 vl6
  let first = 0
  let last = 0
  meas tran first avg i($out) from=90u to=95u
  meas tran last avg i($out) from=145u to=150u
  let first_ua = 1e6 * abs(first)
  let last_ua = 1e6 * abs(last)
  if (first_ua < 10) | (first_ua > 40) | (last_ua < 10) | (last_ua > 40)
    let alive = 0
  end
end

if alive = 0
  echo "an output is outside 10 to 40 uA or the run is short, so no figure is printed"
else
  let itest = 0
  let iout = 0
  meas tran itest avg i(vl7) from=90u to=95u
  meas tran iout avg i(vl1) from=90u to=95u
  let track_signed_pct = 100 * (itest / iout - 1)
  let track_pct = abs(track_signed_pct)
  echo "track_signed_pct = $&track_signed_pct"
  echo "track_pct = $&track_pct"

  let itest = 0
  let iout = 0
  meas tran itest avg i(vl7) from=145u to=150u
  meas tran iout avg i(vl5) from=145u to=150u
  let track_signed_pct = 100 * (itest / iout - 1)
  let track_pct = abs(track_signed_pct)
  echo "track_signed_pct = $&track_signed_pct"
  echo "track_pct = $&track_pct"
end
.endc
.end
