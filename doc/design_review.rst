Design review
=============

The plan was reviewed before any circuit was drawn, by reading only, and the faults below were fixed in the plan. A second reading of the plan added cases 1 to 5, which were checked against the first-cut circuit by simulation. Each row names the test or run that covers it and what that run gave. The results are from the schematic, in the run ``signoff run signoff/giabo.toml`` of the revision that adds this table, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - A
     - A replica whose drain floats moves about 90 fC onto the shared filtered gate when it is selected, stepping every output by about 2 %.
     - breaks test_disturb
     - Replicas always conduct. Since case 4 they share the filtered gates with the outputs and are steered between the test pin and a local dump, with cascode lines of their own behind 400 kOhm and 2 pF.
     - testmux: peak change of each output from each TLD edge to 60 us after it, over 0 to 1, 1 to 2, 2 to 3, 3 to 4, 4 to 5, 5 to 6 and 6 to 0
     - test_disturb worst 0.026 % (fast_hot). With a shared cascode line the sunk replica had given 5.9 % (doc/notes.md).
   * - B
     - With the MIM to ground, the PMOS gate lags a ramping supply by 127 mV when the bypass ends.
     - breaks startup_ramp
     - The bank's MIM returns to VDD and the sink's to VSS.
     - startup with tramp of 1 us and 100 us, printing v(vdd) minus vpf
     - startup_ramp met at all corners, worst 0.082 % (slow_cold, 1 us).
   * - C
     - A one-shot fired by the loop alone ends long before a slow ramp reaches 1.62 V.
     - thin margin on startup_ramp
     - The timer runs only while the supply detect is high and the loop conducts. The detect tripped at 1.39 V (tt), 1.37 V (slow_cold) and 1.29 V (fast_hot) on a 100 us ramp, a level that depends on the ramp (D4).
     - startup at 100 us, printing supply_detect_v and the gate error at the end of the bypass
     - The timer starts only once the detect is high, and startup_ramp is met with the 100 us ramp at every corner.
   * - D
     - The mirror gates add about 35 % to the filtered node, so the filter tail is longer than planned.
     - thin margin on startup_ramp and startup_enable
     - The filter resistor (287 kOhm) is sized against the whole node, MIM plus gates.
     - enable, and startup at 1 us, printing the gate error at the end of the bypass
     - startup_enable worst 0.087 % (slow_cold).
   * - E
     - PMOS mirror devices of 128 um2 give pairs of 1.1 to 1.35 % against 1 %.
     - breaks the match rows
     - Bank devices of 528 um2 at gm/id about 5, sink outputs of 168 um2 at L = 3.5 um.
     - mismatch, 30 fixed-seed samples at tt
     - All fifteen rows met, worst 0.577 % (p1 to n2).
   * - F
     - The bank's feed NMOS and the sink's feed PMOS follow the supply with their drains, moving IN1 and IN2 by about 5.4 %.
     - breaks supply_sensitivity
     - Both are cascoded, from vcn and vcp.
     - supply at all corners
     - supply_sensitivity worst 1.67 % (fast_hot). The 1 % stretch is missed there.
   * - G
     - Core NMOS flicker passes the 20 kHz filter and brings a sourced output near 12 nA.
     - thin margin on noise
     - The core NMOS pair and its copies are degenerated at gm R of about 2.
     - noise at all corners, with each device's share
     - noise worst 6.88 nA (fast_hot), after the sink outputs were degenerated too (doc/notes.md).
   * - H
     - In strong inversion the loop gain is -3.5 dB, 1.5 dB from the -2 dB limit.
     - thin margin on stability
     - The core's unit PMOS runs at gm/id of about 10, in moderate inversion.
     - stability at all corners
     - loop gain worst -4.85 dB (fast_hot).
   * - I
     - The loop-gain probe at the zero-current operating point passes a dead loop.
     - passes a dead design
     - The probe runs from the live state, and the bench prints no figure unless the core current lies within the main_corners range.
     - stability, and a scratch copy with the start-up injectors removed
     - The scratch copy printed no figure.
   * - J
     - At slow_cold the supply only reaches 1.62 V at the end of the ramp, so a crossing search fails.
     - breaks startup_ramp at slow_cold
     - The read time is tramp times 1.62 over the corner's supply, plus 50 us.
     - startup, printing tread_us
     - tread_us is 51.0 us and 150 us at slow_cold.
   * - K
     - The plan's bench counts were wrong.
     - bookkeeping
     - Corrected in the plan.
     - the sign-off report's run count
     - Not checked separately.
   * - 1
     - A block that never starts passes startup_enable, noise and startup_ramp, since its error is measured against its own leakage.
     - passes a dead design
     - Every whole-circuit bench (main, gmrs, startup, enable, supply, stability, noise, testmux, pdkick, mismatch) prints no figure unless every output lies within 10 to 40 uA when it is read. Tests with dead stand-in circuits check this for each bench.
     - those benches
     - The enable bench caught a 60 us start-up stall after a long power-down (doc/notes.md).
   * - 2
     - The bypass may end before the loop conducts, and a quick re-enable may get a short pulse or none.
     - thin margin on startup_enable
     - The timer is held in reset while off, while kicked, while the supply detect is low or while the loop does not conduct, so every start gets a whole pulse.
     - enable, with a second start after EN is low for 1 us (row startup_reenable of our own)
     - startup_reenable worst 0.10 % (slow_cold).
   * - 3
     - PD and KICK are never exercised on transistors.
     - untested function
     - A bench of our own loads PD, clears it, loads KICK and releases it through the serial port.
     - pdkick at all corners (rows pd_supply_current, pd_outputs_off, pd_restart, kick_hold, kick_restart)
     - PD supply current at most 0.50 uA (fast_hot) against our limit of 2 uA. Outputs are within 0.11 % of their final value 50 us after PD or KICK is released.
   * - 4
     - The test pin reads a separate reference, so an open filter resistor passes the tester, and four extra devices spoil the tracking.
     - test escape
     - One PMOS replica on vpf and one NMOS replica on vnf, always conducting into a dump when not selected. The replica references are gone and the sink feed is halved.
     - testmux
     - test_tracking worst 0.14 % (fast_hot). Supply current 93.1 uA at tt against 100 uA.
   * - 5
     - The serial port's bit order and load edge are undefined, so a tester may load KICK instead of SEL 1.
     - misread protocol
     - Bit 4 is sent first, five rising TCK edges with TLD low shift the word, and a sixth edge with TLD high loads it without shifting. The datasheet gives the protocol.
     - tests/ctrl/run_ctrl_shift.sh on the gate netlist, and the testmux and pdkick benches
     - All nine gate-level checks pass, and every load in testmux and pdkick reached the register.

Review of the first cut
-----------------------

A reading of the first cut's netlists and operating points at the corners and at five crossings of the specification's ranges found the faults R1 to R7, which were repaired before giabo_core and giabo_bank were drawn. The repaired cascode bias and start-up path were then read by one reviewer who had only the specification and the changed netlists, and who reported the faults V1 to V3 with failing cases from simulation. Unless a row names another run, its result is from ``signoff run signoff/giabo.toml`` of the revision that adds these rows, with giabo_core and giabo_bank simulated from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R1
     - Counting every start-up device (sense, weak chain, supply detect, timer) gives 1.37 uA at slow_cold, 1.88 uA at tt and 2.43 uA at fast_hot once the loop runs. The sense current follows the weak chain, whose gates sit at VDD.
     - breaks startup_current
     - Every start-up device runs from the core's own port VDDS. Once the bypass timer runs out, the supply detect and the timer's charge path are switched off and a keeper holds the timer. The sense stays on against a chain of 24 devices of 0.5/20 um, about 0.1 uA. Logic devices on VDDS are 1 um long, since at 0.15 um they leaked 0.4 uA at fast_hot.
     - main, which reads istart_ua as the current of VDDS through vstart
     - startup_current worst 0.152 uA (fast_hot), against 1.37 to 2.43 uA before; 0.253 uA at the crossing ff_cold (``make crossings``).
   * - R2
     - vcn and vcp were set by the core current through resistors, so vcn moved from 1.12 V to 1.45 V between slow_cold and fast_hot and put the sink's cascodes and the bank's reference cascode in triode at fast_hot and at ff, 110 C, 1.62 V.
     - breaks the headroom rule; thin margin on supply_sensitivity
     - vcp is an LVT diode at about twice the output mirrors' current density, and the bank's cascodes are three times wider. vcs, an NMOS diode, biases the sink's cascodes, and vcn sits a 12 kOhm step above it for the core and bank. The core's wide PMOS has its own line vcq, from a standard-VT diode, since no cascode on vcp kept it and xpw saturated at ff, 110 C, 1.62 V (four attempts, in the design notes).
     - ``make oppoints``, schematic, three corners and five crossings; supply at the three corners
     - Every conducting mirror and cascode keeps at least 57 mV of VDS - VDSAT (the corner and crossing results). supply_sensitivity worst 0.59 % (fast_hot), which also meets the 1 % stretch, against 1.67 % before.
   * - R3
     - The power-down pull-up on giabo_bank's filtered gate leaked 16 nA at fast_hot, so IP1 read 29.81 uA against IN1's 30.23 uA. giabo_sink had the same form.
     - 1.4 % systematic error
     - No pull sits on a filtered gate. The timer holds the bypass switches on while off or kicked, so the filtered gates follow the references, whose pulls are 1 um long.
     - main, row output_spread of our own (largest less smallest output over the mean, at most 0.5 %)
     - output_spread worst 0.138 % (slow_cold); 0.142 % at ff, 110 C, 1.62 V (row output_spread_hot_lowv).
   * - R4
     - The sourced replica's dump held RP near 1.1 V, so its cascode was 18 mV from triode at slow_cold and in triode at ff, 110 C, 1.62 V.
     - breaks test_tracking at a crossing
     - The sourced dump is a wide NMOS diode (RP 0.61 to 1.04 V over the eight corners), and the sunk dump an NMOS follower whose gate sits behind 365 kOhm and 3.6 pF from vcn (RN 0.48 to 0.72 V). Without that filter the follower's gate charge put a 19 % spike on IN1 at slow_cold.
     - testtrack, row test_tracking_mismatch of our own: 30 mismatch samples at tt, every one within 2 %; testmux at the corners and crossings
     - test_tracking_mismatch worst 0.80 % (tt); test_tracking worst 0.11 % (slow_cold) and 0.146 % at the crossings.
   * - R5
     - main, gmrs and noise read device probes, which an extracted netlist renames.
     - benches fail on the drawn blocks
     - Benches read nets and ports. The start-up current comes through VDDS. gmrs is a command bench (scripts/gmrs_bench.py) that finds the unit PMOS's fingers and the Rs strips by their nets in whatever netlist it is given. The noise share table moved to ``make noise-shares`` (schematic). stability's core check reads the drop across Rs.
     - every bench of signoff/giabo.toml on the extracted core and bank; tests/test_gmrs_bench.py (fingers split, a finger missing, a garbled netlist)
     - On the schematic at tt the command bench gave -2.33702 % against -2.33676 % from the device probes. The typical gm times Rs was then recorded again on the extracted core, 1.09324.
   * - R6
     - With KICK set, VPR was held only by leakage, and kick_hold read 0.110 uA at ff, 110 C, 1.98 V with high R and C.
     - breaks kick_hold at a crossing
     - VPR and the sink's reference line are pulled to their rails under KICK as under PD.
     - pdkick at the corners and crossings (``make crossings``)
     - kick_hold 0.0056 uA at that crossing (crossing run); worst at the corners 0.0056 uA (fast_hot, also at 1.62 V in row kick_hold_hot_lowv).
   * - R7
     - ``signoff sim ... pdkick --corner slow_cold`` reported pd_iq_ua and pd_iout_ua as not measured, since real leakage figures looked as if they lacked a unit prefix.
     - rows judged differently by one bench and by the whole run
     - The bench lists them in as_printed.
     - ``signoff sim signoff/giabo.toml pdkick --corner slow_cold``
     - Both rows are judged there: 0.00089 uA and 1.8e-05 uA.
   * - V1
     - A supply dip to 0 V for 10 us to 1 ms left the timer capacitor at 0.5 to 0.7 V, and the keeper restored it as the supply returned, so the block stayed off (tt, slow_cold), or IN1 read 2.8 % low 50 us after 1.62 V after a 1 ms dip (slow_cold).
     - breaks startup_ramp after a dip
     - The timer reset is now the NAND of OFF_B, KICK_B and cond, so a loop that stops rearms the timer, the injectors and the detect. That is why the sense stays on (R1).
     - the reviewer's dip bench, schematic: dips to 0 and 0.3 V for 10 us and 1 ms at tt, slow_cold and fast_hot
     - Every case settles, worst 0.29 % at the read (fast_hot, 10 us at 0.3 V).
   * - V2
     - EN low for 30 ns emptied VGN but left the timer nearly charged, so the block stayed off at tt and slow_cold.
     - breaks startup_enable after a glitch
     - As V1.
     - the reviewer's glitch bench, schematic: EN low for 30 ns and 1 us at tt and slow_cold
     - Both recover, worst 0.0026 %.
   * - V3
     - The sink's feed cascode had 42 mV and the bank's feed cascode 50 mV of VDS - VDSAT at ff, 110 C, 1.62 V with low R and C.
     - thin margin
     - vcp and the step between vcn and vcs were retuned.
     - ``make oppoints``
     - 57 mV and 73 mV.

Review of the drawn bank
------------------------

A reading and runs of the whole circuit with giabo_core and giabo_bank extracted found the faults D1 to D5, which the drawing of the bank, the documents and the benches had brought in and which no row saw. D6 and D7 were found by the new rows while D1 and D2 were repaired. Unless a row names another run, its result is from ``signoff run signoff/giabo.toml`` of the revision that adds these rows, with giabo_core and giabo_bank simulated from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - D1
     - In an earlier reading of the first drawn bank, a 0.5 V step with 1 ns edges on IP1's pin moved about 8 fC into IP2 (a 2 ns spike of 10 to 21 % of its current) with the bank extracted, against 0.2 fC from the schematic. The four output lines, VPR and vpf were adjacent met3 lines at 1.6 um pitch across the bank, with 18 fF between neighbours.
     - breaks a neighbouring PLL's bias on a clock buffer's edges
     - Every output line runs between VSS lines and vpf between VDD lines. An output never runs beside VDD.
     - New row output_coupling: the main bench steps IP1's pin to 0.2 V and IN1's to 1.2 V and back, with 1 ns edges, and reads the charge into every other output within 100 ns
     - Worst 0.302 fC into IN2 at fast_hot, 0.256 fC at tt, where IP2 takes 0.21 fC. Any two outputs now extract to 0.23 fF.
   * - D2
     - In an earlier reading of the first drawn bank, IP1's current per volt of supply ripple read -32.4, -29.0 and -13.5 dB against 20 uA at 100 kHz, 1 MHz and 10 MHz with the bank extracted, against -44.5, -36.9 and -18.7 dB from the schematic. vpf had 73 fF to VSS, 18 fF to IP4 and 12 fF to VPR, and each output line about 9 fF to VDD.
     - breaks the supply rejection that the filter is there for
     - vpf between VDD lines, the gate lines split by a VDD line and the n-well carried under every vpf line; cascodes that drain on their shared middle strips; every PMOS cascode on vpr and vpf the same 12/0.5 um finger with vcp's diode widened to 8.2/11 um, so that the mirrors keep one drain voltage; a filter MIM of 12 units instead of 9. The attempts are in the design notes.
     - New row supply_rejection: the supply bench's ac run, 1 kHz to 1 MHz, every output, at the corner's supply; the curve to 100 MHz with ``make plot-ripple``
     - Worst 0.378 uA/V (IP1 to IP4, fast_hot), 0.337 uA/V at tt and 0.353 uA/V at slow_cold. IP1 at tt reads 0.329, 1.89 and 15.4 uA/V at 1, 10 and 100 MHz (-35.7, -20.5 and -2.3 dB against 20 uA). vpf extracts to 26 fF to VSS and 5.6 fF to VPR, and IP1 to 1.7 fF to VDD.
   * - D3
     - With IP3's output cascode drains opened in the extracted bank at slow_cold, IP3 carries nothing and ITEST with SEL = 3 still reads 14.052 uA, as on a good die. SEL 1 to 4 read one replica, and SEL 5 and 6 another.
     - test escape
     - None. A replica for every output would add about 80 uA and break supply_current. The datasheet's test section says what a tester screens.
     - testmux at slow_cold, and a copy of its deck with the four drains moved to an unconnected node
     - Good die IP3 14.082 uA and ITEST 14.052 uA, opened cascode IP3 0 and ITEST 14.052 uA (testmux runs on an intermediate revision of the bank, during the repair of D2).
   * - D4
     - The README repeated the pins, the register and the operation, and had drifted from the netlists (sense switched off, start-up under 1 nA, a 5 to 11 us bypass, an 8 us filter). The supply detect was given one level a corner (case C), but it tripped at 1.198 V on a 10 us ramp and 1.008 V on a 30 us ramp at fast_hot.
     - misread design
     - Operation, pins and the register are given once, in the datasheet. The detect level is given against ramp time, with the reason (its output can rise before the loop conducts).
     - startup at the three corners with ramps of 1, 10, 30 and 100 us
     - Trip levels of 0.83 to 1.80 V, in the datasheet's start-up section.
   * - D5
     - No bench simulated the product top giabo. Every one took giabo_open and joined VGN and VGNI through a 0 V source.
     - the top an integrator places was never judged
     - The main bench instantiates giabo for every output and the supply current, and a second copy through giabo_open for the start-up devices' own supply.
     - main at the three corners
     - main_typical 19.96 uA, supply_current 92.8 uA and startup_current 0.152 uA (fast_hot) on the product top, with the probe copy read for the start-up supply only.
   * - D6
     - The first coupling run read 1.01 fC from IN1's edges into IN2 (tt). vcs, the sink's cascode line, is held only by a 0.5/2.7 um diode.
     - breaks output_coupling
     - 1.9 pF of MIM from the sink's cascode line to VSS.
     - output_coupling
     - IN2 now takes 0.302 fC at most.
   * - D7
     - With only the bank's cascodes shortened to 28/0.5 um, the mirrors on vpr sat 80 mV deeper than the sink's feed mirror, and the spread of the six outputs read 0.519 % at fast_hot.
     - breaks output_spread
     - The sink's feed cascode is the same device as the bank's, and vcp's diode sets one drain voltage for all of them.
     - output_spread and output_spread_hot_lowv
     - output_spread 0.125 % (fast_hot), output_spread_hot_lowv 0.172 %, and every conducting mirror and cascode keeps at least 53 mV (``make oppoints``).

The trim was reviewed before the core was drawn again, by a reviewer who had no part in it and read only the specification, the plan and the netlists (core with its tap array, top level, cascode bias, bank, sink, test mux and logic). The reviewer worked each case with scratch simulations of the schematics (giabo_core with giabo_cbias, and the whole circuit where outputs are quoted). Rows T1 to T10 are its findings, with the fix and the run that now covers each one. D8 and D9 come from the review of the drawn bank.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - T1
     - The off tap switches (pfet_01v8, 16/0.15 um) leak 0.54 to 0.64 uA into the string below the selected tap at ff and fs, 110 C, against a 9.3 uA branch. That raised the loop current by 2.7 to 3.4 % at the taps these parts trim to, took about 1.8 taps of top-end spare at fs, 110 C, 1.98 V (3.3 left), and adds an error that moves steeply with temperature.
     - thin margin on the range
     - Every tap switch and the compensating pair are pfet_01v8_hvt of the same size: 0.11 nA against 24 nA a device at 0.1 V, ff, 110 C, for 212 against 174 Ohm of on-resistance.
     - Reviewer's rerun with high-VT switches; coresteps and the trim search at the three corners
     - Leakage into the string 24 nA at fast_hot and 16 nA at fs, 110 C; 20 uA then falls at tap 69.7 and 73.9, leaving 9.3 and 5.1 taps of spare at the top end.
   * - T2
     - The trimmed-error row holds only where the search runs. A part trimmed at 27 C and 1.8 V and then run at its corner keeps the constant-gm temperature slope: -12.8 % at ss, -20 C, 1.62 V and +15.6 % at ff, 110 C, 1.98 V (the same tap carried from the trim to the corner).
     - doubtful budget
     - None in the circuit, because a constant-gm current follows mobility by design and the trim sets its absolute value at one temperature. The trim rows are taken at the corner where the search runs, and the datasheet gives the output against temperature after a trim at 27 C.
     - gmrs at tt over -20, 27 and 110 C at the untrimmed code, which the search keeps at tt
     - 17.42, 19.97 and 22.80 uA at -20, 27 and 110 C (core and bank extracted).
   * - T3
     - At sf, -20 C, 1.62 V with high R and C, ITEST crosses 20 uA at tap 3.2, so 3.2 steps are left at the low end against 2. The wiring from each tap to its switch adds to Rs uncompensated, about 0.13 % of current for 10 Ohm.
     - thin margin on the range
     - None yet. The drawn tap array was checked against this corner.
     - trim search at sf_cold of the crossings configuration, core and bank extracted
     - See "Corners, crossings and operating points".
   * - T4
     - A search run most significant bit first on the raw two's-complement field never reaches positive codes, and a part beyond the range ends on code 63 or -64 with nothing to flag it.
     - doubtful, read from the plan
     - The search runs on the code plus 64 (offset binary). The row trim_range_margin reads the distance of the code found to the nearer end of -42 to 37, which is negative beyond the range, and must be at least two steps.
     - trim search unit tests (a part beyond the range ends on the plateau with a negative margin); trim_range_margin
     - Codes 0, +30 and -35 at tt, slow_cold and fast_hot, each at least 7 steps from an end (schematic runs).
   * - T5
     - The switch pair has 350 to 513 Ohm, not the 100 Ohm of the plan. Since xpu's source sits I Ron below VDD, every device driven from VGP gets 4 to 5 mV more gate drive, so the cascode bias's xpm carries 5.6 % more than a half copy of the core PMOS.
     - remark
     - The datasheet gives about 0.4 kOhm, and gm Rs is taken with the switch in the current path. The start-up, supply-detect and supply benches were run again with the pair in place.
     - gmrs, startup, supply
     - gm Rs 1.158 at tt (untrimmed, extracted, high-VT switches, clean-clone run of this revision), and within 1 % of the untrimmed value at both ends of the range (tt, extracted, standard-VT switches).
   * - T6
     - Trimmed up at sf, -20 C, 1.62 V (tap 3), the sink mirror keeps 57 to 60 mV of VDS - VDSAT.
     - thin margin
     - None. It meets the 50 mV rule.
     - ``make oppoints`` at the code found at slow_cold and at sf_cold
     - See "Corners, crossings and operating points".
   * - T7
     - At fs, 110 C, 1.62 V, outside the crossings, xcbias.xpm (-38 mV), xsink.xpfc (-37 mV) and xcore.xpwc (-18 mV) leave saturation at the untrimmed code, and the unselected sunk replica's cascode keeps 42 mV at the trimmed code.
     - breaks the 50 mV rule at that crossing
     - None in this revision. A part at that corner is trimmed down to about tap 75, where only the replica cascode is short, and the case is listed as unmet.
     - reviewer's operating points, whole circuit, schematic
     - Listed in "Corners, crossings and operating points".
   * - T8
     - After a step of 37 taps at tt, ITEST is within 1 % after 30 us, 0.3 % after 40 us and 0.1 % after 49 us, and no bypass runs on a code change.
     - remark
     - The search reads ITEST 40 us after each load, and the neighbouring codes, one step apart, are read the same way.
     - trim search
     - Errors after the search of 0.125 to 0.44 % (schematic runs).
   * - T9
     - The plan's gm Rs row names no device. gm of xn1 times Rs moves -7.9 to +4.9 % over the trimmed codes.
     - remark
     - The rows take the unit PMOS xpu, found by its nets in the netlist, as gm_rs does.
     - gm_rs_trim_ends
     - Within 1 % of the untrimmed value at both ends (tt, extracted).
   * - T10
     - In Icarus, a TRST_N that starts low without a falling edge and is then raised leaves the flops unknown until the first load.
     - remark, simulation only
     - The logic's outputs are gated with TRST_N, so the application (TRST_N tied low) is defined, and the benches that load words start with TRST_N low.
     - logic and reset tests
     - No unknown output after reset.
   * - D8
     - With core and bank extracted at sf, -20 C, 1.62 V, high R and C, a 5 us dip of the supply to 0.4 V left every output 0.77 to 0.82 % off its settled value 50 us after the supply returned, and a 20 us dip to 1.0 V left 0.41 % (0.28 % at slow_cold). The loop never read as stopped, because below about 1.2 V the sense's weak chain carries almost nothing, so neither the injectors nor the bypass were rearmed and the outputs climbed back through the bare filter. The same weakness read a stopped loop as running from about 0.55 to 1.2 V on a 100 us ramp at fast_hot.
     - breaks a PLL's bias after a brown-out
     - The sense and the supply detect stay on, at a fraction of their old current (long 0.42 um devices). A leakage copy of the sense device, eight times wider with its gate at VDDS and mirrored four times, holds the sense low at every supply until the loop carries a few percent of its current. The timer is held reset while the loop does not conduct or the supply is below the detect level, so FAST stays high and the injectors stay armed, and a dip ends with a whole bypass, as a start does.
     - New row dip_recovery: the dip bench, a 5 us dip to 0.4 V and a 20 us dip to 1.0 V with 1 us edges, every output 50 us after the supply returns against its settled value; startup_current and supply_current
     - dip_recovery worst 0.0025 % (slow_cold, schematic, the repair's own runs). The clean-clone run with core and bank extracted missed it at slow_cold, 0.758 % after the 5 us dip to 0.4 V, because the start-up gates cannot switch at 0.4 V and -20 C and the timer is not reset; the row is on the pending list. At sf, -20 C, 1.62 V the 1.0 V dip still leaves 0.41 %, listed in "Corners, crossings and operating points". The start-up devices draw 0.445 uA at fast_hot, against 0.152 uA before.
   * - D9
     - The datasheet said that vcp's diode runs at about twice the output mirrors' current density, where the netlist said about one and a half times after the diode was widened to 8.2/11 um.
     - misread design
     - Measured and stated once, in the datasheet's bias-line section.
     - giabo_core and giabo_cbias at the untrimmed code, the diode's current against 20 uA in the 48/11 um output device
     - 4.98 uA at tt, so 1.46 times the output's density; 1.44 at slow_cold and 1.49 at fast_hot (schematic).
