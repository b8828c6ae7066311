* giabo_ctrl shift, load, enable and clear on the gate netlist

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/ctrl/giabo_ctrl.spice

.param vsupply=1.8
.temp 27

* Supply
VDD vdd 0 {vsupply}
VSS vss 0 0

* Register
Xctrl tck tdi tld trst_n en tdo off off_b kick kick_b
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 vdd vss giabo_ctrl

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

* Tester drive
* TCK rises at 2.5 us and every 1 us after; edge n is at 2.5 + n us.
* TDI and TLD change 0.4 us before the edge they are meant for.
Rtck tck_drive tck 1k
Rtdi tdi_drive tdi 1k
Rtld tld_drive tld 1k
Rtrst_n trst_n_drive trst_n 1k
Ren en_drive en 1k

Vtck tck_drive 0 PWL(0 0 0.5u 0 0.501u {vsupply} 0.999u {vsupply} 1u 0) r=0 td=2u

* Words, bit 4 first: SEL 1 on edges 0-4, PD on 6-10, SEL 3 with KICK on 12-16,
* SEL 6 on 22-26 and SEL 7 on 28-32; each followed by a load edge.
Vtdi tdi_drive 0 PWL(
+ 0 0
+ 6.1u 0 6.101u {vsupply} 7.1u {vsupply} 7.101u 0
+ 8.1u 0 8.101u {vsupply} 10.1u {vsupply} 10.101u 0
+ 11.1u 0 11.101u {vsupply} 12.1u {vsupply} 12.101u 0
+ 14.1u 0 14.101u {vsupply} 15.1u {vsupply} 15.101u 0
+ 17.1u 0 17.101u {vsupply} 19.1u {vsupply} 19.101u 0
+ 26.1u 0 26.101u {vsupply} 28.1u {vsupply} 28.101u 0
+ 32.1u 0 32.101u {vsupply} 35.1u {vsupply} 35.101u 0)

Vtld tld_drive 0 PWL(
+ 0 0
+ 7.1u 0 7.101u {vsupply} 8.1u {vsupply} 8.101u 0
+ 13.1u 0 13.101u {vsupply} 14.1u {vsupply} 14.101u 0
+ 19.1u 0 19.101u {vsupply} 20.1u {vsupply} 20.101u 0
+ 29.1u 0 29.101u {vsupply} 30.1u {vsupply} 30.101u 0
+ 35.1u 0 35.101u {vsupply} 36.1u {vsupply} 36.101u 0)

* Clear from power-up with no clock, and again with the clock running
Vtrst_n trst_n_drive 0 PWL(
+ 0 0
+ 2u 0 2.001u {vsupply}
+ 22.6u {vsupply} 22.601u 0 23.6u 0 23.601u {vsupply})

Ven en_drive 0 PWL(
+ 0 {vsupply}
+ 20.6u {vsupply} 20.601u 0 21.6u 0 21.601u {vsupply})

.tran 50n 36.5u

.control
set num_threads=1
run

let vhigh = 0.9 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
let failed = 0
let checks = 0

* A failed meas leaves the starting value in level, and we pick that value so
* the node reads as wrong instead of keeping the previous reading.

* reset_no_clock
set at = 1.9u
let bad = 0
foreach node off_b kick_b
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check reset_no_clock: pass (TRST_N low, no clock: SEL 0, PD 0, KICK 0)"
else
  echo "check reset_no_clock: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel1_load
set at = 8.4u
let bad = 0
foreach node tsel0 off_b kick_b
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off kick tsel1 tsel2 tsel3 tsel4 tsel5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel1_load: pass (00001 loaded: tsel0 high, other tsel and off low)"
else
  echo "check sel1_load: fail"
  let failed = failed + 1
end
let checks = checks + 1

* pd_off
set at = 14.4u
let bad = 0
foreach node off kick_b tdo
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off_b kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check pd_off: pass (11010 loaded: off high, off_b, kick and every tsel low)"
else
  echo "check pd_off: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel3_kick
set at = 20.4u
let bad = 0
foreach node tsel2 kick off_b tdo
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off kick_b tsel0 tsel1 tsel3 tsel4 tsel5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel3_kick: pass (10011 loaded: tsel2 and kick high, TDO kept on the load edge)"
else
  echo "check sel3_kick: fail"
  let failed = failed + 1
end
let checks = checks + 1

* en_low
set at = 21.4u
let bad = 0
foreach node off kick_b
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off_b kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check en_low: pass (EN low over PD 0: off high, kick and every tsel low)"
else
  echo "check en_low: fail"
  let failed = failed + 1
end
let checks = checks + 1

* en_high
set at = 22.4u
let bad = 0
foreach node tsel2 kick off_b
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off kick_b tsel0 tsel1 tsel3 tsel4 tsel5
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
set at = 23.4u
let bad = 0
foreach node off_b kick_b
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node tdo off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check trst_clear: pass (TRST_N low with TCK running: SEL 0, PD 0, KICK 0)"
else
  echo "check trst_clear: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel6_load
set at = 30.4u
let bad = 0
foreach node tsel5 off_b kick_b
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off kick tsel0 tsel1 tsel2 tsel3 tsel4
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel6_load: pass (00110 loaded: tsel5 high, other tsel low)"
else
  echo "check sel6_load: fail"
  let failed = failed + 1
end
let checks = checks + 1

* sel7_none
set at = 36.4u
let bad = 0
foreach node off_b kick_b
  let level = -1
  meas tran level find v($node) at=$at
  if level lt vhigh
    echo "  $node is $&level V at $at, want high"
    let bad = bad + 1
  end
end
foreach node off kick tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
  let level = 99
  meas tran level find v($node) at=$at
  if level gt vlow
    echo "  $node is $&level V at $at, want low"
    let bad = bad + 1
  end
end
if bad eq 0
  echo "check sel7_none: pass (00111 loaded: every tsel low)"
else
  echo "check sel7_none: fail"
  let failed = failed + 1
end
let checks = checks + 1

echo "checks run: $&checks, failed: $&failed"
.endc

.end
