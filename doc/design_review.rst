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
     - The timer runs only while the supply detect is high and the loop conducts. The detect trips at 1.39 V (tt), 1.37 V (slow_cold) and 1.29 V (fast_hot).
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
     - Bit 4 is sent first, five rising TCK edges with TLD low shift the word, and a sixth edge with TLD high loads it without shifting. The README gives the protocol.
     - tests/ctrl/run_ctrl_shift.sh on the gate netlist, and the testmux and pdkick benches
     - All nine gate-level checks pass, and every load in testmux and pdkick reached the register.
