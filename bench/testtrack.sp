* giabo testtrack: test-pin current against IP1 and IN1, one sample of mismatch a run

.include ../cells/giabo.spice
.param vdd=1.8

vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 pwl(0 0 1u {vdd})

* TRST_N released at 20 us
vtrst trst_d 0 pwl(0 0 20u 0 20.001u {vdd})

* two loads through the port with fewer shifts than a whole word: TRST_N leaves the shift register
* at zero, so one shift of a 1 leaves SEL = 1 (IP1), and two more, 0 then 1, leave SEL = 5 (IN1), with
* TEN, TRIM, KICK and PD at zero. The thirteen-bit words are testmux's. Shift edges at 44.5 us (TDI 1),
* 46.5 us (TDI 0) and 47.5 us (TDI 1), load edges with TLD high at 45.5 us and 105.5 us, so no TCK
* edge falls in the reads at 90 to 95 us and 145 to 150 us, as a tester reads with the clock stopped.
vtck tck_d 0 pwl(0 0 44.5u 0 44.501u {vdd} 45u {vdd} 45.001u 0 45.5u 0 45.501u {vdd} 46u {vdd} 46.001u 0
+ 46.5u 0 46.501u {vdd} 47u {vdd} 47.001u 0 47.5u 0 47.501u {vdd} 48u {vdd} 48.001u 0
+ 105.5u 0 105.501u {vdd} 106u {vdd} 106.001u 0)
vtld tld_d 0 pwl(0 0 45u 0 45.001u {vdd} 46u {vdd} 46.001u 0
+ 105u 0 105.001u {vdd} 106u {vdd} 106.001u 0)
vtdi tdi_d 0 pwl(0 0 44u 0 44.001u {vdd} 45u {vdd} 45.001u 0
+ 47u 0 47.001u {vdd} 48u {vdd} 48.001u 0)

* KLU solver: the default one's figures in less time (Design notes)
.options klu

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
