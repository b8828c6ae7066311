# Corners, crossings and operating points

The three sign-off corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C) and fast_hot (ff, 1.98 V, 110 C, low R and C). We also run five crossings of the specification's ranges by hand, outside CI, through sim/crossings.toml:

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 110 C | low |
| ss_cold_lowrc | ss | 1.62 V | -20 C | low |
| ff_hot_highrc | ff | 1.98 V | 110 C | high |
| ss_hot | ss | 1.62 V | 110 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |

## Headroom of every mirror and cascode

`make oppoints` settles the whole circuit from a 1 us ramp and prints VDS - VDSAT of every MOSFET of giabo_core, giabo_cbias, giabo_bank and giabo_sink at the three corners and the five crossings, from the schematic. The table below is the worst of the eight corners for each device that carries more than 0.5 uA, from the run made after the bank's cascodes and the sink's feed cascode became the same 12/0.5 um finger and vcp's diode was widened to 8.2/11 um. The devices left out are switches, logic and start-up devices, which are off or idle once the block runs (the report lists them too, with their currents).

| Device | Worst VDS - VDSAT (mV) | Where |
|---|---|---|
| xsink.xpfc | 53 | ff_hot_lowv |
| xsink.xornc | 57 | ss_hot |
| xsink.xoc1 | 61 | fast_hot |
| xsink.xoc2 | 61 | fast_hot |
| xcore.xpw | 64 | ss_hot |
| xbank.xorp | 70 | ss_cold_lowrc |
| xcore.xpwc | 70 | ff_hot_lowv |
| xsink.xorn | 72 | ff_cold |
| xbank.xnfc | 73 | ff_hot_lowv |
| xsink.xo1 | 74 | ff_cold |
| xsink.xo2 | 74 | ff_cold |
| xsink.xpf | 74 | ff_hot_lowv |
| xsink.xnr | 75 | ff_cold |
| xbank.xpr | 80 | ff_hot_lowv |
| xbank.xo1 | 82 | ff_hot_lowv |
| xbank.xo2 | 82 | ff_hot_lowv |
| xbank.xo3 | 82 | ff_hot_lowv |
| xbank.xo4 | 82 | ff_hot_lowv |
| xbank.xnf | 90 | ff_cold |
| xcore.xn2 | 91 | ff_cold |
| xbank.xorpc | 101 | ss_cold_lowrc |
| xcbias.xpm | 106 | ff_hot_lowv |
| xbank.xprc | 108 | ff_hot_highrc |
| xbank.xoc1 | 144 | ff_hot_lowv |
| xbank.xoc2 | 144 | ff_hot_lowv |
| xbank.xoc3 | 144 | ff_hot_lowv |
| xbank.xoc4 | 144 | ff_hot_lowv |
| xcore.xpu | 206 | ff_hot_highrc |
| xsink.xnrc | 213 | fast_hot |
| xcbias.xn1 | 242 | ff_hot_lowv |
| xcbias.xnq | 257 | ss_cold_lowrc |
| xcbias.xpd | 351 | ff_hot_highrc |
| xcore.xn2c | 383 | ss_cold_lowrc |
| xcore.xn1 | 514 | ff_hot_highrc |
| xcbias.xnd | 555 | ff_hot_highrc |
| xcbias.xpq | 783 | ff_hot_highrc |

Every conducting mirror and cascode keeps at least 53 mV. The tightest is the sink's feed cascode at ff_hot_lowv, where 1.62 V must hold the feed mirror's VDSAT, its cascode and the sink's reference diode. That path sets vcp, and so the drain voltage of every PMOS mirror on vpr and vpf, since they must all sit at one drain voltage to keep their ratio.

## Crossings

`make crossings` ran main, startup, enable and pdkick at the five crossings with the final start-up section, and supply, gmrs and testmux before its last change (the sense kept on to rearm the timer). That change touches only start-up devices, so we expect it to move none of their figures, but they were not run again. giabo_core and giabo_bank were simulated from their extracted layouts throughout. Rows that the specification sets at tt alone (main_typical, supply_current, gm_rs_reference) are printed there but are information only.

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| main_corners | 10 to 40 uA | 18.11 to 29.50 uA | ss_hot, ff_hot_lowv |
| startup_current | at most 1 uA | 0.253 uA | ff_cold |
| gm_rs | within 10 % | -4.59 % | ss_cold_lowrc, 110 C |
| supply_sensitivity | at most 3 % (stretch 1 %) | 0.586 % | ff_hot_lowv |
| startup_ramp | at most 1 % | 0.022 % | ss_hot, 1 us |
| startup_enable | at most 1 % | 0.0057 % | ss_hot |
| startup_reenable | at most 1 % | 0.0020 % | ff_hot_highrc |
| output_spread | at most 0.5 % | 0.142 % | ff_hot_lowv |
| pd_supply_current | at most 2 uA | 0.348 uA | ff_hot_highrc |
| pd_outputs_off | at most 0.1 uA | 0.0057 uA | ff_hot_highrc |
| pd_restart | at most 1 % | 0.0037 % | ss_hot |
| kick_hold | at most 0.1 uA | 0.0056 uA | ff_hot_highrc |
| kick_restart | at most 1 % | 0.0036 % | ss_hot |
| test_tracking | at most 2 % | 0.146 % | ss_cold_lowrc |
| test_disturb | at most 0.2 % | 0.057 % | ff_cold |

No row was missed at a crossing. These crossing runs predate the repair of the drawn bank (the shielded buses, the shorter cascodes, the wider vcp diode and the larger filter MIM) and were not made again after it. The start-up current is highest at ff_cold, where the sense's weak chain, whose gates sit at VDDS, conducts most. Two cases are kept as rows of our own at the fast corner with a 1.62 V supply (output_spread_hot_lowv and kick_hold_hot_lowv), since signoff can set the supply of a row but not R and C apart from the process.

Before the repairs, the same crossings found the start-up current at 1.01 uA with only part of the start-up devices counted (ff, -20 C, 1.98 V), five devices out of saturation at ff, 110 C and 1.62 V, and kick_hold at 0.110 uA at ff_hot_highrc. The design review table lists each with its fix.

## Trim at the extremes and headroom at the trimmed code

sim/crossings.toml also holds the two corners that bound the untrimmed current, sf_cold (sf, -20 C, 1.62 V, high R and C) and fs_hot (fs, 110 C, 1.98 V, low R and C). The trim search ran there with core and bank extracted and the high-VT tap switches (`signoff sim sim/crossings.toml trim --corner sf_cold,fs_hot`):

| Corner | Code found | Worst output against 20 uA | Change from 1.62 to 1.98 V | Steps to the nearer end |
|---|---|---|---|---|
| sf_cold | +33 | 0.53 % | 0.01 % | 4 |
| fs_hot | -37 | 0.03 % | 0.13 % | 5 |

A slow part trimmed up carries about 1.4 times its untrimmed current, so `make oppoints` was run again at the code found, with TRIM_IN set to it (`signoff sim sim/crossings.toml oppoints --schematic --corner slow_cold --at trim_from=30`, and sf_cold with 33). Every conducting mirror and cascode keeps the 50 mV rule. The tap switches conduct in triode by design and are left out.

| Corner, code | Tightest devices, VDS - VDSAT |
|---|---|
| slow_cold, +30 | xbank.xorp 71 mV, xsink.xpf 82 mV, the bank's outputs 87 mV |
| sf_cold, +33 | xsink.xorn 60 mV, the sink's outputs 62 mV, xsink.xnr 63 mV, xcore.xn2 85 mV |

The trim's review also found, at fs, 110 C and 1.62 V (outside both the crossings and the trim's range checks), three devices out of saturation at the untrimmed code (xcbias.xpm -38 mV, xsink.xpfc -37 mV, xcore.xpwc -18 mV) and the unselected sunk replica's cascode at 42 mV at the code such a part is trimmed to (reviewer's operating points, whole circuit, schematic). This corner is not met and is not repaired in this revision.

## Supply dips at the slow extreme

The dip bench ran at sf_cold with the repaired start-up (schematic): a 20 us dip to 1.0 V still leaves 0.41 % 50 us after the supply returns, against 0.2 % at the three corners. Its cause was not traced, and it is not repaired in this revision.

The last clean-clone sign-off (core and bank extracted) missed the dip row at slow_cold: 0.759 % 50 us after the 5 us dip to 0.4 V, while the 20 us dip to 1.0 V read 0.0003 % and tt and fast_hot passed. The schematic runs of the start-up repair had read 0.0025 % at most at the three corners. A probe run of the same deck at slow_cold showed why. At 0.4 V and -20 C the start-up gates cannot switch, so cond and sd stay at the collapsed supply and the timer reset tr stays low. The timer node vt only falls to 0.85 V, through the keeper, and when the supply returns it still reads as run out, so FAST never rises. The loop restarts by itself and the filtered gates recover without a bypass, with IP1 at 3.3 uA 1 us after the return and 12.2 uA 22 us after it. A timer reset that works at 0.4 V is needed, and the row is on the pending list until the core is changed and redrawn.

The other crossings were not run again for this revision.
