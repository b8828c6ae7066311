* giabo_ctrl shift, load, trim, enable and clear on the gate netlist

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/ctrl/giabo_ctrl.spice

.param vsupply=1.8
.temp 27

* KLU solver: the default one's figures in less time (Design notes)
.options klu

* Supply
VDD vdd 0 {vsupply}
VSS vss 0 0

* Register
Xctrl tck tdi tld trst_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 tdo off off_b kick kick_b
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9
+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 vdd vss giabo_ctrl

* Loads
Ctdo tdo 0 5f
Coff off 0 5f
Coff_b off_b 0 5f
Ckick kick 0 5f
Ckick_b kick_b 0 5f
Ctsel0 tsel0 0 5f
Ctsel1 tsel1 0 5f
Ctsel2 tsel2 0 5f
Ctsel3 tsel3 0 5f
Ctsel4 tsel4 0 5f
Ctsel5 tsel5 0 5f
Ctr_b0 tr_b0 0 20f
Ctr_b1 tr_b1 0 20f
Ctr_b2 tr_b2 0 20f
Ctr_b3 tr_b3 0 20f
Ctr_b4 tr_b4 0 20f
Ctr_b5 tr_b5 0 20f
Ctr_b6 tr_b6 0 20f
Ctr_b7 tr_b7 0 20f
Ctr_b8 tr_b8 0 20f
Ctr_b9 tr_b9 0 20f
Ctc_b0 tc_b0 0 20f
Ctc_b1 tc_b1 0 20f
Ctc_b2 tc_b2 0 20f
Ctc_b3 tc_b3 0 20f
Ctc_b4 tc_b4 0 20f
Ctc_b5 tc_b5 0 20f
Ctc_b6 tc_b6 0 20f
Ctc_b7 tc_b7 0 20f

* Tester drive
* TCK rises at 2.5 us and every 1 us after; edge n is at 2.5 + n us.
* TDI and TLD change 0.4 us before the edge they are meant for.
Rtck tck_drive tck 1k
Rtdi tdi_drive tdi 1k
Rtld tld_drive tld 1k
Rtrst_n trst_n_drive trst_n 1k
Ren en_drive en 1k

Vtck tck_drive 0 PWL(0 0 0.5u 0 0.501u {vsupply} 0.999u {vsupply} 1u 0) r=0 td=2u

* Words of 13 bits, TEN first, each followed by a load edge:
* edges 0-12  0 0000000 00001  SEL 1
* edges 14-26 1 0100101 11010  TEN, TRIM 37, KICK, PD, SEL 2
* edges 28-40 1 0010100 10011  TEN, TRIM 20, KICK, SEL 3
* edges 48-60 1 1010101 00110  TEN, TRIM -43, SEL 6
* edges 62-74 0 0000000 00111  SEL 7
Vtdi tdi_drive 0 PWL(
+ 0 0
+ 14.1u 0 14.101u {vsupply} 15.1u {vsupply} 15.101u 0
+ 16.1u 0 16.101u {vsupply} 17.1u {vsupply} 17.101u 0
+ 18.1u 0 18.101u {vsupply} 19.1u {vsupply} 19.101u 0
+ 21.1u 0 21.101u {vsupply} 22.1u {vsupply} 22.101u 0
+ 23.1u 0 23.101u {vsupply} 26.1u {vsupply} 26.101u 0
+ 27.1u 0 27.101u {vsupply} 28.1u {vsupply} 28.101u 0
+ 30.1u 0 30.101u {vsupply} 31.1u {vsupply} 31.101u 0
+ 33.1u 0 33.101u {vsupply} 34.1u {vsupply} 34.101u 0
+ 35.1u 0 35.101u {vsupply} 36.1u {vsupply} 36.101u 0
+ 38.1u 0 38.101u {vsupply} 39.1u {vsupply} 39.101u 0
+ 41.1u 0 41.101u {vsupply} 43.1u {vsupply} 43.101u 0
+ 50.1u 0 50.101u {vsupply} 52.1u {vsupply} 52.101u 0
+ 53.1u 0 53.101u {vsupply} 54.1u {vsupply} 54.101u 0
+ 55.1u 0 55.101u {vsupply} 56.1u {vsupply} 56.101u 0
+ 57.1u 0 57.101u {vsupply} 58.1u {vsupply} 58.101u 0
+ 60.1u 0 60.101u {vsupply} 62.1u {vsupply} 62.101u 0
+ 74.1u 0 74.101u {vsupply} 77.1u {vsupply} 77.101u 0)

Vtld tld_drive 0 PWL(
+ 0 0
+ 15.1u 0 15.101u {vsupply} 16.1u {vsupply} 16.101u 0
+ 29.1u 0 29.101u {vsupply} 30.1u {vsupply} 30.101u 0
+ 43.1u 0 43.101u {vsupply} 44.1u {vsupply} 44.101u 0
+ 63.1u 0 63.101u {vsupply} 64.1u {vsupply} 64.101u 0
+ 77.1u 0 77.101u {vsupply} 78.1u {vsupply} 78.101u 0)

* Clear from power-up with no clock, and again with the clock running
Vtrst_n trst_n_drive 0 PWL(
+ 0 0
+ 2u 0 2.001u {vsupply}
+ 46.6u {vsupply} 46.601u 0 47.6u 0 47.601u {vsupply})

Ven en_drive 0 PWL(
+ 0 {vsupply}
+ 44.6u {vsupply} 44.601u 0 45.6u 0 45.601u {vsupply})

* TRIM_IN: code 0 until 1 us, -42 (1010110) until 48 us, then 37 (0100101)
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
Rtrim5 trim5_drive trim5 1k
Rtrim6 trim6_drive trim6 1k
Vtrim0 trim0_drive 0 PWL(0 0 48u 0 48.001u {vsupply})
Vtrim1 trim1_drive 0 PWL(0 0 1u 0 1.001u {vsupply} 48u {vsupply} 48.001u 0)
Vtrim2 trim2_drive 0 PWL(0 0 1u 0 1.001u {vsupply})
Vtrim3 trim3_drive 0 0
Vtrim4 trim4_drive 0 PWL(0 0 1u 0 1.001u {vsupply} 48u {vsupply} 48.001u 0)
Vtrim5 trim5_drive 0 PWL(0 0 48u 0 48.001u {vsupply})
Vtrim6 trim6_drive 0 PWL(0 0 1u 0 1.001u {vsupply} 48u {vsupply} 48.001u 0)

.tran 50n 78.5u

.control
set num_threads=1
run

let vhigh = 0.9 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
let failed = 0
let checks = 0

* A failed meas leaves the starting value in level, and we pick that value so
* the node reads as wrong instead of keeping the previous reading.

* trim_in_untrimmed
set at = 0.9u
let bad = 0
foreach node off_b kick_b tr_b0 tr_b1 tr_b2 tr_b3 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9 tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b6 tc_b7
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b4 tc_b5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check trim_in_untrimmed: pass (TRST_N low, TRIM_IN 0: tap 37, so tr_b4 and tc_b5 low)"
else
  echo "check trim_in_untrimmed: fail"
  let failed = failed + 1
end
let checks = checks + 1

* reset_no_clock
set at = 1.9u
let bad = 0
foreach node off_b kick_b tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b9 tc_b7
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check reset_no_clock: pass (TRST_N low, no clock, TRIM_IN -42: SEL 0, PD 0, KICK 0, tap 79)"
else
  echo "check reset_no_clock: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel1_load
set at = 16.4u
let bad = 0
foreach node off_b kick_b tsel0 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel1 tsel2 tsel3 tsel4 tsel5 tr_b9 tc_b7
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel1_load: pass (SEL 1 loaded with TEN 0: tsel0 high, tap 79 from TRIM_IN)"
else
  echo "check sel1_load: fail"
  let failed = failed + 1
end
let checks = checks + 1

* pd_override
set at = 30.4u
let bad = 0
foreach node tdo off kick_b tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off_b kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b0 tc_b0
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check pd_override: pass (PD, KICK and TEN with TRIM 37 loaded: off high, every tsel low, tap 0)"
else
  echo "check pd_override: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel3_kick
set at = 44.4u
let bad = 0
foreach node tdo off_b kick tsel2 tr_b0 tr_b1 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9 tc_b0 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off kick_b tsel0 tsel1 tsel3 tsel4 tsel5 tr_b2 tc_b1
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel3_kick: pass (SEL 3, KICK and TEN with TRIM 20 loaded: tap 17, TDO kept on the load edge)"
else
  echo "check sel3_kick: fail"
  let failed = failed + 1
end
let checks = checks + 1

* en_low
set at = 45.4u
let bad = 0
foreach node off kick_b tr_b0 tr_b1 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9 tc_b0 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off_b kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b2 tc_b1
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check en_low: pass (EN low over PD 0: off high, kick and every tsel low, tap 17 kept)"
else
  echo "check en_low: fail"
  let failed = failed + 1
end
let checks = checks + 1

* en_high
set at = 46.4u
let bad = 0
foreach node off_b kick tsel2 tr_b0 tr_b1 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9 tc_b0 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick_b tsel0 tsel1 tsel3 tsel4 tsel5 tr_b2 tc_b1
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check en_high: pass (EN back high: SEL 3 and KICK come back)"
else
  echo "check en_high: fail"
  let failed = failed + 1
end
let checks = checks + 1

* trst_clear
set at = 47.4u
let bad = 0
foreach node off_b kick_b tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b9 tc_b7
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check trst_clear: pass (TRST_N low with TCK running: SEL 0, PD 0, KICK 0, TEN 0, tap 79 from TRIM_IN)"
else
  echo "check trst_clear: fail"
  let failed = failed + 1
end
let checks = checks + 1

* trim_in_step
set at = 49.4u
let bad = 0
foreach node off_b kick_b tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b0 tc_b0
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check trim_in_step: pass (TRIM_IN steps to 37 with TEN clear: tap 0)"
else
  echo "check trim_in_step: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel6_override
set at = 64.4u
let bad = 0
foreach node tdo off_b kick_b tsel5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off kick tsel0 tsel1 tsel2 tsel3 tsel4 tr_b9 tc_b7
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel6_override: pass (SEL 6 and TEN with TRIM -43 loaded: the end tap 79 over TRIM_IN)"
else
  echo "check sel6_override: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel7_release
set at = 78.4u
let bad = 0
foreach node off_b kick_b tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tr_b0 tc_b0
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel7_release: pass (SEL 7 with TEN clear loaded: every tsel low, tap 0 from TRIM_IN again)"
else
  echo "check sel7_release: fail"
  let failed = failed + 1
end
let checks = checks + 1

echo "checks run: $&checks, failed: $&failed"
.endc

.end
