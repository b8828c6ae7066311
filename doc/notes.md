# Design notes

Failures met while bringing up the first-cut circuit, each with its cause and fix. Figures are from the schematic, simulated through `signoff sim signoff/giabo.toml BENCH --corner CORNER` unless a note says otherwise.

## Bypass never ended
The first whole-circuit transient at tt kept the filter bypass on for the whole run. The timer's first inverter drove a node called `fast` inside giabo_core, and SPICE names are not case-sensitive, so it was the same net as the port `FAST`, driven by the last inverter of the chain. The internal node was renamed `vtb`.

## nfet_01v8 at W = 0.42 um, L = 20 um has no operating point at ss
The whole circuit gave no operating point and no transient at slow_cold, at any supply. Bisecting to single devices showed that this one size fails on its own in the ss model (W = 0.5 um at the same length, and W = 0.42 um at L = 15 um, both work). The weak pull-down chain of the start-up sense now uses W = 0.5 um.

## Sunk outputs 1.8 % low at tt
IN1 and IN2 read 19.49 uA against 19.84 uA for the sourced outputs. The NMOS reference diode sat at its gate voltage (0.63 V) while the outputs sat at their cascodes' sources (about 0.45 V), and the PMOS reference diode had the same mismatch against its outputs. Both reference diodes now have their own cascode, so each sees the drain voltage of the outputs it feeds. The two sides then agreed within 0.02 % (main bench, tt).

## Supply sensitivity of 7.7 % at fast_hot
The supply bench gave 1.31 % at tt, 0.55 % at slow_cold and 7.69 % at fast_hot. The vcn branch of giabo_cbias was fed by a PMOS whose source sat below a 0.5 V resistor drop, so at 1.62 V it had about 50 mV across it and vcn moved by 0.15 V over the supply range. The core's cascoded NMOS then had 0.17 V across it at fast_hot and 1.62 V, below saturation. vcn is now fed by a half copy of the core's unit PMOS straight from VDD, which needs the core's gate line vgp as a port of giabo_core, and its resistor was raised so that the cascoded NMOS devices keep about 0.3 V. The figures became 0.39 %, 0.42 % and 1.57 %.

Because vcn now comes from vgp, the start-up injector pulls vgp down instead of pushing current into vgn. Pushing vgn alone could not start the loop, since the narrow branch's cascode would have had no gate drive.

## Supply detect threshold above 1.5 V
With two nfet_01v8 diodes of 1/4 um the detect tripped at 1.58 V (tt), 1.62 V (slow_cold, the very end of the ramp) and 1.53 V (fast_hot), read from the startup bench with a 100 us ramp (`supply_detect_v`). Diodes of 4/1 um gave 1.23, 1.30 and 1.16 V. The diodes are now 1.5/1 um, which gives 1.39 V at tt, 1.37 V at slow_cold and 1.29 V at fast_hot, inside the 1.2 to 1.5 V window at all three corners. A later sweep over ramp times showed that the detect's output can rise before the loop conducts, so its level depends on the ramp (Giabo datasheet, "Start-up"), and these three figures are no longer reproduced.

## Start-up stalled for 60 us after a long power-down
In the enable bench at tt, EN rose at 20 us but the outputs stayed at leakage until about 80 us, and the start-up sense oscillated around mid-rail. While powered down, vcp had floated up to about 1.65 V, which held the cascode of the wide core branch off. The injector could only pull vgp, and vgn crept up by leakage. A second injector device now pulls vcp down under the same conditions. The loop then starts within 0.6 us of EN (a scratch copy of the enable bench with the inner nodes saved, tt). A power-up from 0 V never showed the fault, because every node starts at 0 V there.

## Gate still 5 mV off when the bypass ended
With the first bypass switches (2/0.15 um PMOS and 1/0.15 um NMOS) and a timer of about 5 us, vpf still trailed vpr by 5.3 mV when the bypass ended at tt, and the filter then took 30 us to close the gap. The reference diode slews the whole filtered node (about 28 pF) with its 10 uA, which takes about 2.6 us, and the switch resistance added its own lag. The switches are now 8/0.15 and 4/0.15 um and the timer charges 6 pF from a smaller copy (about 6 us at tt, 8 us at slow_cold and 4.7 us at fast_hot after EN). The error at the end of the bypass fell to 0.25 mV at tt, 0.18 mV at slow_cold and 3.6 mV at fast_hot (enable bench).

## KICK seemed to do nothing
The first pdkick bench built TCK as the product of a free-running pulse and a gate waveform in a behavioural source. ngspice takes no breakpoints from such a source, so at one load edge it stepped over the whole 1 ns clock edge in two time steps and one shift stage took its neighbour's new value. The KICK word was lost while the PD word, loaded earlier with finer steps, arrived intact. The bench now writes each TCK pulse as a PWL segment, whose corners are breakpoints. A clock buffer was added to giabo_ctrl's synthesis as well, so that the ten flops see one sharp edge from a pin that the tester drives through its source impedance. It did not cure this bench by itself.

## Sunk replica switching moved IN1 and IN2 by up to 5.9 %
The testmux bench gave test_disturb figures of 0.63 % (SEL 4 to 5) and 0.80 % (SEL 6 to 0) at tt, and 3.1 % and 5.9 % at fast_hot, on IN1 and IN2. The sunk replica's dump is a PMOS diode, which holds its drain near VDD - 0.9 V, while the test pin sits near 0.7 V, so the drain stepped by 0.28 V at tt and 0.63 V at fast_hot. The replica's cascode shared vcn with every NMOS cascode, and its gate-drain charge stepped vcn by 7 mV (tt) to 38 mV (fast_hot). Each replica cascode now has its own line, taken from vcp or vcn through 400 kOhm with 2 pF of MIM. test_disturb at tt fell to 0.0053 %.

## Sunk outputs at 11.9 nA of noise at tt and 15.0 nA at fast_hot
The noise bench gave 4.4 nA on the sourced outputs but 11.85 nA (tt) and 14.97 nA (fast_hot) on IN1 and IN2. The sink's output devices of 48/3.5 um run at gm/id near 16 at 20 uA (gm of 321 uS at tt, twice the plan's figure), and their channel noise made up about 87 % of the total. Each sink output, the replica and the reference diode now have res_high_po at the source, 6.3 kOhm for 20 uA (two strips for the reference at 10 uA), which puts gm R near 2. The sunk outputs then read 5.5 nA at tt and 6.9 nA at fast_hot.

## Start-up devices drew 1.4 to 2.4 uA after the start
Counted in full, the sense, its weak pull-down chain, the supply detect and the timer drew 1.37 uA (slow_cold) to 2.43 uA (fast_hot) once the loop ran, against 1 uA. The sense current was set by the weak chain, whose gates sit at VDD, so it grew with supply and mobility. All of these devices now run from their own port VDDS, which the main bench reads through vstart. Once the bypass timer has run out, FAST_B switched off the sense copy and both detect branches and clamped the detect output, and a keeper on the timer capacitor held the run-out state with its charge path open. OFF or KICK discharged the timer and rearmed everything. The count then read 0.7 nA at tt (main bench, tt). The sense was later kept on at a tenth of a microampere, for the reason in the last note.

## Minimum-length logic leaked 0.4 uA at fast_hot
With the sense and detect switched off, istart still read 0.32 uA at fast_hot. Three 0.15 um devices with the full supply across them leaked it: the FAST inverter's PMOS (197 nA), the NAND pull-down with cond low (139 nA) and the cond inverter (89 nA). Every logic device on VDDS is now 1 um long and the kill devices 0.5 um. istart fell to 0.16 nA at fast_hot (main bench, fast_hot).

## Cascode lines from I times R left cascodes in triode at hot corners
vcn was a diode plus 86 kOhm carrying 5 uA of the core's current, so it rose from 1.02 V (slow_cold) to 1.21 V (fast_hot) and more at ff, 110 C and 1.62 V, where the sink's cascodes (drains at the 0.7 V pins) went into triode. A scratch bench, which later became `make oppoints`, printed VDS - VDSAT of 26 mirrors and cascodes at the three corners and the five crossings, and that table drove the fix. vcn is now a narrow NMOS diode with a resistor step above it (16 kOhm, later 12 kOhm), and the sink takes the lower node vcs, so the core and bank cascodes get the headroom their degenerated mirrors need while the sink's cascodes stay below the pin. vcp is an LVT diode at about twice the output mirrors' current density.

## The bank's reference cascode had no room at ff and 110 C
The bank's reference is a low-voltage cascode mirror: its diode's gate is the cascode's drain. Both devices stay saturated only if VSG of the mirror exceeds both saturation voltages plus their margins. At ff, 110 C the LVT mirror's VSG is 0.87 V and its VDSAT 0.52 V, which left 74 mV for the cascode's 0.28 V VDSAT at 1.62 V. The output, replica and reference cascodes are now three times wider (18/1 um units), which brought their VDSAT to about 0.15 V, and every bank device kept at least 73 mV (the same scratch bench, eight corners).

## The wide core PMOS's cascode could not share vcp
On vcp, xpwc was in triode at ff, 110 C, 1.62 V by 66 to 229 mV, whatever its width, since an LVT cascode gate at vcp sits too far below the NMOS diode's gate VGN. Four attempts failed: the gate on d2, a standard-VT device at vcp (it squeezed xpw at slow_cold and killed the loop there), the gate at VSS (no margin at ff and hot), and the gate on the diode's source s1. The last passed every headroom check but raised the supply sensitivity from 0.54 % to 5.1 % (supply bench, slow_cold), because a ground-referred cascode gate lets xpw's drain follow VDD. xpwc now has its own VDD-referred line vcq, a standard-VT diode fed with a quarter of the core current, whose gate drive exceeds the LVT cascode's by the difference of the two thresholds. xpwc and xpw then kept 78 and 66 mV or more at all eight corners.

## Start-up took 35 us at slow_cold without a pull on vcq
With the injector on vcp removed (vcp no longer gates the core), the loop stayed at zero current for about 35 us after a 1 us ramp at slow_cold. At zero current vcq rests about 0.36 V below VDD, which holds xpwc off. A second injector stack pulls vcq, as the old one pulled vcp, and the loop starts within about 1 us again (a scratch copy of the main bench with inner nodes saved, slow_cold).

## The sunk replica's dump kicked vcn
The new dump for the sunk replica is an NMOS follower, which holds RN near 0.5 to 0.7 V. With its gate on vcn, each selection change stepped its gate charge into vcn and put a spike of up to 19 % on IN1 and IN2 (testmux, slow_cold, SEL 6 to 0). Its gate now sits behind 400 kOhm and 3.6 pF. test_disturb fell to 0.16 % with 1 pF and to 0.052 % with 3.6 pF (testmux, slow_cold, schematic).

## Output current fell to 19.58 uA after the repairs
Moving xpwc onto vcq lowered the wide PMOS's VSD, and the loop doubles the mirror error, so the outputs read 19.58 uA at tt. Rs was shortened from 4 x 10 um to 4 x 9.82 um, which gave 20.01 uA (main bench, tt, schematic and extracted core and bank alike).

## The block stayed off after a supply dip or a 30 ns EN glitch
The reviewer's dip bench took the supply from 1.8 V to 0 V for 10 us and back: the timer capacitor kept 0.5 to 0.7 V, the keeper restored it as the supply returned, and the loop never restarted (tt, slow_cold). A 30 ns low pulse on EN emptied VGN through the kill device but left the timer nearly charged, with the same result. The run-out timer only listened to OFF and KICK. The timer reset now also takes cond, so a loop that stops for any reason resets the timer and rearms the injectors, the detect and the bypass. That needs the sense on all the time, so it now compares a 1/16 copy with a chain of 24 devices of 0.5/20 um (about 0.1 uA) instead of being switched off. istart became 0.11 to 0.15 uA at the three corners (main bench, schematic), and every dip and glitch case settled within 0.29 % (reviewer's benches, schematic).

## Choosing the planted start-up fault
A narrower injector is no slip, since the injectors are already 0.5 um wide, so three wiring slips were tried on the drawn blocks (scratch copies of the layout script, `signoff sim ... startup` at the three corners). The injector on the PMOS gate line wired to OFF instead of OFF_B leaves the loop dead at tt and slow_cold, so the bench gives no figure there, only failed measures. We wanted a slip that the row misses with a figure, since a run that gives no value is no clean catch. The injector on vcq wired to OFF delays the start by about 30 us at slow_cold, but the outputs still settled to 0.24 % by the read. The filter bypass switches of giabo_bank taking their gates from the wrong phase (the PMOS from FAST, the NMOS from FAST_B) leave the bypass open while the timer runs, and startup_ramp read 7.48 % at slow_cold with a 1 us ramp. That slip is the planted fault (tests/faults/bypass_phase.patch).

## The replica pin coupled into IP1 once the bank was extracted
test_disturb read 0.052 % on the schematic but 13.4 % on IP1 and about 0.4 % on IP2 to IP4 with the extracted bank (testmux, tt, SEL 4 to 5). The replica's drain RP, which steps by a few hundred millivolts in nanoseconds when the test mux switches it, ran the full width of the cell beside the IP1 and VPR buses: 18 fF to IP1, 19 fF to VPR and 6 fF to the replica's cascode line. A second path ran from the replica's mirror drain into IP4's. RP is now a short met3 line between the replica's own cascodes, the buses are reordered so that the replica's cascode line sits between the rails, and a VDD shield track separates the replica's drain track from the outputs'. RP to IP1 then extracted to nothing, and test_disturb read at most 0.011 % on IP1 to IP4 (testmux, three corners, extracted bank).

## Choosing the planted model fault
The model's block runs wire the sink themselves, so a slip in the top level's wiring of the sink shows only as a disagreement between the model and the whole circuit. The most natural slip, the sink's cascode port (named VCN in giabo_sink) tied to vcn instead of vcs, moves nothing: vcn sits only 72 mV above vcs at tt, and the main bench read 19.958 uA on IN1 against 19.958 uA without the slip (three corners, extracted core and bank). Tying the bank's cascode port VCP to vcn stops every sourced output, so the bench gives no figure. The sink's cascode port on vcp (about 0.74 V at tt) left IN1 and IN2 at 12.0 uA at tt, 1.7 uA at tt and 1.62 V and 29.46 uA at fast_hot, and is the planted fault (tests/faults/cascode_line.patch). Its first model run printed no figure, since the bench only compared a circuit whose outputs were all between 10 and 40 uA. The errors are now taken against the model's own functional currents, so a circuit that stays off reads about 100 %, and the fault read 91.4 % at tt (model bench, tt). Since the trim the model bench's whole-circuit runs take about 20 minutes each, two a corner, so the fault is now aimed at main_typical, one main run at tt, where IN1 and IN2 read 17.2 uA against 19.4 to 20.6 uA on this revision (main bench on a patched copy, tt).

## Model bench slips found in its first runs
- Icarus 13 compared a string variable wrongly in a case statement, so the model testbench took every schedule entry for the wrong kind and stopped with "schedule out of order". The entry kind is now a vector compared with if statements.
- The core's liveness check held the branch current (7.1 uA at slow_cold) to the outputs' 10 to 40 uA and stopped the bench at slow_cold. It now holds the current of both branches, as the core's own row does.
- ngspice aborts a .noise whose input source has no AC value. The core run's supply source now has `ac 0`.

## RTL register and a reset held from time zero
giabo_ctrl's flops clear on a falling TRST_N or on a TCK edge while it is low. If a simulation holds TRST_N low from time zero with no falling edge and then releases it before any clock, the RTL registers stay unknown in Icarus, while the gate netlist (level-sensitive clears) reads zero. The outputs are gated with TRST_N, so nothing is unknown while it stays low, and the application ties it low. The testbenches drive TRST_N from unknown to low, which Icarus takes as a falling edge, and the reset test also runs on the gate netlist. The release case without an edge is not counted by reset_unknowns.

## The model's start-up delay from the core alone was 7 us short
The first model bench took the start-up delays from giabo_core and giabo_cbias alone, which reached half their current 5.2 us after the supply crossed 1.62 V at tt and 0.19 us at fast_hot. The start-up curve of the whole circuit showed IP1 rising 12 to 13 us after the crossing at tt. With the bank, sink and test mux on its lines, the core first rises to a VGN of about 0.65 V, where the outputs carry a few nanoamps, and conducts fully about 5 us later (a scratch copy of the curve's deck with the core's nets saved, tt). The start run of the model bench now loads the core and cascode bias with those blocks and reads IP1 and IN1 themselves, which gave 12.6 us at tt, 16.4 us at slow_cold and 11.5 us at fast_hot. The outputs still settle within 0.039 % at 50 us (startup bench, slow_cold).

## Neighbouring outputs coupled through the drawn bank's bus
A 0.5 V step with 1 ns edges on IP1's pin moved about 8 fC into IP2 once the bank was extracted, against 0.2 fC from the schematic. The four output lines, VPR and vpf ran as adjacent met3 lines at 1.6 um pitch across the whole bank, with 18 fF between neighbours. Each output line now runs between VSS lines, and vpf between VDD lines, so an output sees neither another output nor the supply. The extracted bank then had 0.44 fF between any two outputs, all of it where drain risers cross the other lines.

## IN1 stepped 1 fC into IN2 through the sink's cascode line
The first run of the coupling measurement, on the product top at tt, read 1.01 fC into IN2 from IN1's edges, the sink being a schematic. A step on one pin reaches the shared cascode gates through the cascode's gate-drain capacitance, and vcs is held only by a 0.5/2.7 um diode. A 1.9 pF MIM from the sink's cascode line to VSS cut it to 0.27 fC, which is then IP3 and IP4 seeing IP1 (main bench, tt, core and bank extracted).

## Supply rejection of the sourced outputs lost in extraction
IP1's current per volt of supply ripple read 0.294 uA/V at 1 MHz from the schematic, and an earlier reading of the first drawn bank put it at -29 dB against 20 uA (0.71 uA/V). We took it down in three steps, each measured with `signoff sim signoff/giabo.toml supply`, core and bank extracted:
1. The bus order above, the gate lines split by a VDD line, and the n-well of the mirror rows carried up over the gate lines, down the right edge and under the vpf lines. vpf then had 26 fF to VSS and 5.6 fF to VPR, against 73 fF and 12 fF before. IP1 read 0.487 uA/V at tt, 0.513 at slow_cold and 0.503 at fast_hot, all at the 1 MHz end.
2. The bank's cascodes drain on their shared middle strips, which halves the output's junction to the well and takes the drain strips away from the well's edge. IP1 to VDD fell from 8.3 to 2.4 fF, and IP1 read 0.396 to 0.405 uA/V at tt.
3. The cascodes were shortened from 72/1 um, which cuts their gate-drain overlap and drain junction. At L = 0.5 um the LVT threshold is lower, so the cascodes' sources moved down and gave the mirrors more drain voltage. `make oppoints` (schematic, three corners and five crossings) gave the reference cascode xprc's worst VDS - VDSAT, and the supply bench the worst of IP1 to IP4 over the three corners:

| Output cascode | xprc margin | Worst current per volt |
|---|---|---|
| 72/1 um, as in step 2 | 120 mV, from the last recorded run | 0.405 uA/V, tt only |
| 48/0.5 um | 46 mV | 0.310 uA/V |
| 36/0.5 um | 50 mV | 0.317 uA/V |
| 28/0.5 um | 53 mV | 0.332 uA/V |

4. The whole sign-off run with 28/0.5 um then missed our own spread row: 0.519 % at fast_hot and 0.514 % at fast_hot and 1.62 V. The sink's feed mirror still had its 36/1 um cascode, so it sat 80 mV lower in drain voltage than the bank's reference, and IN1 and IN2 read 0.4 % low. Cascodes of 3.5/0.5 um a finger, sized for the gate drive of the sink's 36/1 um one, brought the spread back to 0.17 %, but the supply bench then read 0.404 uA/V at fast_hot. Most of the gain of step 3 had come from the mirrors' extra drain voltage, not from the smaller cascodes.
5. Every PMOS cascode on vpr and vpf, the sink's feed cascode included, is now the same 12/0.5 um finger, and vcp's diode was widened from 6.3/11 to 8.2/11 um so that the mirrors keep their old drain voltage. The sink's feed path at ff, 110 C and 1.62 V leaves no room to give them more. The spread fell to 0.12 % and every cascode kept at least 53 mV, but the supply bench read 0.396 uA/V at fast_hot, too close to the limit. The low-frequency part rose too (0.19 to 0.23 uA/V at tt), since a short cascode's drain-induced threshold shift moves the mirror's drain with the supply.
6. The filter's MIM grew from 9 units to 16, with its resistor cut from ten strips to eight to keep the time constant near 9 us. A scratch copy of the fast_hot run with nine units added read 0.340 uA/V on IP1 against 0.389 uA/V, because a parasitic on vpf now moves the gate by a smaller share of the supply ripple. But the reference diode then had 38 pF to slew through the bypass, and at slow_cold with a 1 us ramp the sink's filtered gate still trailed by 11.5 mV when the bypass ended, which left IN1 0.65 % off at the read (startup bench, schematic) against 0.14 % with 9 units. The supply bench at slow_cold gave no figure either, since IN1 was still 0.2 % from its final value in the window that the ac run's operating point is checked against. The MIM is now 12 units in a 4 by 3 array with eight strips (about 7.5 us at tt). The worst of IP1 to IP4 read 0.385 uA/V at fast_hot, while the start-up error at slow_cold stayed at 0.15 % (extracted). With the bank's n-well also under the MIM's upper two rows, which took vpf's capacitance to VSS from 28.4 to 25.8 fF, the sign-off run read 0.378 uA/V.

Scratch copies of the tt run, with chosen capacitors of the extracted netlist removed, showed where the rest comes from. Without vpf's capacitance to VSS the 30 to 300 kHz shelf falls from 0.25 to 0.16 uA/V, and most of what remains on vpf sits at the mirror gates' poly and the MIM's edges, which the layout cannot move. Above a few MHz the cascodes' own gate-drain and drain junction set the figure, as in the schematic.

## The first supply-rejection deck read no settled value
Its operating-point check compared each output with `{$liveplot}.settled$&k` inside an `if` condition, and ngspice's `if` does not resolve a vector of another plot there, so every run printed "not available" and no figure. The ratio is now computed with `let` first and the `if` tests that vector, as the noise bench does.

## One strip a trim segment was too coarse at the low-Rs end
The trim's step must stay under 1.5 % of the output at every code, and the core's current goes as Rs to about the -1.3 to -1.45 (core runs of giabo_core and giabo_cbias at Rs from 0.5 to 2 times nominal, schematic, five corners). That allows about 1 % of Rs a step, some 75 Ohm where a slow part is trimmed up. A res_high_po strip has about 221 Ohm of head resistance at 1.41 um and 59 Ohm at 5.73 um, so even a short 5.73 um strip (101 Ohm at 0.5 um) gave steps near 1.8 % there. Each segment is now two 5.73 um strips in parallel, from 1.03 to 3.37 um long, so that every tap adds 0.9 % of the Rs below it. coresteps on giabo_core alone reads steps of 1.16 to 1.27 % at tt (schematic).

## Words loaded on the running block shifted twice
The first trim search loaded each word by altering the TDI, TCK and TLD waveforms of a stopped transient and resuming it. Every word after the first loaded one bit late (SEL = 3 where 1 was sent, and TEN clear), while the same word laid out from the start of a run loaded correctly (a copy of the ctrl's gate netlist alone, tt). ngspice sets its time-step breakpoints from a waveform when the run starts, so after the alteration it stepped straight over the TCK edges and the flops saw one of them twice. TCK and TLD are now laid out for every load slot from the start, and only TDI is altered, which settles 24 ns before each clock edge.

## KLU stopped the start from 0 V
With `.options klu` the whole circuit's start from 0 V stopped at 0.81 us with "timestep too small" (startup bench at tt), and the main bench with its two copies had run for over 25 minutes against 12 with the default solver before it was stopped. The default solver is kept.

## The trim's logic made every whole-circuit run several times slower
The serial register grew from 10 to 26 flops and the tap decoder was added, so the gate netlist went from 499 to 1556 transistors, and the core gained 162 switches and 170 strips. A 10 us start of one copy of the whole circuit then took 110 s of analysis against 21 s (tt, scratch decks of the two revisions), with the same number of time points and Newton iterations, so each iteration costs about five times as much. Most of the logic sits still in these runs, so the trim search and the trimstep, startup, enable, pdkick, testmux, mismatch and testtrack benches set `.options bypass=1`, which skips re-evaluating a device whose voltages have not moved. On the start-up bench at tt it shortened the run about threefold and moved the settling errors by about 0.01 % (0.0054 % and 0.011 % against 0.0045 % and 0.022 %), but on the main bench it halved the coupling charge (0.111 fC against 0.215 fC), so the main, supply, noise and stability benches keep full evaluation.

## The tap switches leaked into Rs at ff and 110 C
The first tap switches were standard-VT pfet_01v8 of 16/0.15 um. The trim's review found the off switches letting 0.54 to 0.64 uA into the string below the selected tap at ff and fs, 110 C, against a 9.3 uA branch, which raised the loop current by up to 3.4 % at the taps those parts trim to and left 3.3 taps of spare at the top end at fs, 110 C, 1.98 V. Every tap switch and the compensating pair are now pfet_01v8_hvt of the same size (0.11 nA against 24 nA a device at 0.1 V, ff, 110 C), which leaves 5.1 taps of spare there (reviewer's rerun, schematic) and the drawn core DRC and LVS clean.

## The model missed a fast part trimmed up at the low supply
The model bench's first comparison at the ends of the trim range stepped TRIM_IN to +37 on the 1.62 V run and to -42 on the 1.98 V run. It missed at fast_hot only, by 6.38 % on IN1 (44.5 uA against 46.8 uA from the model), because at tap 0 the core alone loses 4.1 % from 1.80 to 1.62 V there, which the model's linear supply term, fitted at the untrimmed code, does not carry. A fast part is never trimmed up, so the ends were swapped: -42 at 1.62 V and +37 at 1.98 V. With the first pairing the slow part trimmed up at 1.62 V agreed within 0.29 %, a case the model bench no longer compares, so the headroom of a trimmed-up slow part rests on the trim benches and `make oppoints` at the code found.

## The whole sign-off outgrew CI's limit
A clean-clone run of `.ci/run` on the trim's revision passed giabo_core (with the new coresteps rows) and giabo_bank, and then took about a minute of wall time for each mismatch sample of the whole circuit on 8 cores, with bypass on in the mismatch deck. At that rate the 90 mismatch samples alone take about 90 minutes, and the whole sequence would pass CI's 120-minute limit. The decks were not yet shortened, and the logic was not yet made smaller (clock gating of the control register would drop 26 load multiplexers, and a shift register that shifts on every edge 13 more), so this was left open; the next entry gives what was done. The benches that had finished by then, on core and bank extracted, read: outputs 20.01 to 20.02 uA at tt and 14.03 to 30.22 uA over the corners, supply current 93.4 uA at tt, start-up devices 0.45 uA at most, spread 0.128 %, coupling 0.264 fC, supply sensitivity 0.23 % at most, supply rejection 0.365 uA/V at most (fast_hot), start-up error 0.027 % and enable error 0.050 % at most, loop gain -4.83 dB at most, noise 6.72 nA at most, gm Rs within 2.7 % of typical over temperature. gm Rs at tt read 1.158 with the high-VT switches, so GM_RS_TYPICAL was recorded again from that run.
The mismatch deck stepped at 20 ns at most, where the other single-copy decks take 50 or 100 ns. With 100 ns, two samples at tt took 3 minutes on two cores while the clean-clone run used the other cores, and gave the same pair differences to three digits (IP1 to IN1 0.1267 % against 0.1267 %, IN1 to IN2 -0.4074 % both) and start-up errors within 0.002 % (0.0168 % against 0.0188 %). The deck now steps at 100 ns at most; the whole sign-off has not been run with it.

## TRIM_IN sat at its final code from time zero
The first harness drove TRIM_IN with B sources whose expression held braced calls of a .func, `{trim_bit(to, k) - trim_bit(from, k)} * ramp`. ngspice pastes the .func body in as text, so the product bound to the second term only and each line sat at its final code from time zero. The first trimstep run therefore read 31.6 uA before the step as well as after it (tt, code 37). The harness now drives each line from a PWL source whose levels are single braced expressions, and the trimstep run read 19.97 uA before the step and 31.63 uA after it.

## A parameter set by a row lost to the harness's default
With `.param trim_from=0 trim_to=0 trim_at=1` in the harness, a row's `at = {trim_to = ...}` and a deck's own trim_at gave inconsistent values in signoff's runs (the row's trim_to won, the harness's trim_from and the deck's trim_at won). The harness now defines none of them, and every deck that includes it defines each once, before the include, as startup.sp does with tramp.

## Five-bit words left old bits in the trim field
The testmux, testtrack and pdkick benches still sent five-bit words after the register grew to 13 bits, so the bits of earlier words reached TEN and TRIM. In testmux the sixth word set TEN with a trim of 5 and the seventh a trim that clamps to tap 0, which moves every output. Each word now starts with eight zeros, shifted on eight more TCK edges ahead of the old ones, with the load edges where they were.

## The smallest trim step read exactly 1 %
The first coresteps deck started its smallest step at 1 % and only lowered it, so with every step between 1.16 and 1.27 % it printed 1. It now starts at 100 %, and read 1.157 % at tt (schematic). The deck also stepped the tap once a run from 0 V, 80 runs taking 7.7 minutes a corner; it now steps the tap every 4 us in one run (49 s at tt) and read the same largest step, 1.266 %.

## Settled stretches ran at the print step
The sign-off of the trim's revision timed out in CI: the whole circuit's rows alone took 86 minutes (5164 s) on 8 cores, and the planted faults did not finish. The run folders of that sign-off, rerun by hand with ngspice's counters, showed where the time went. Every deck stepped at its print step at most (20 to 100 ns), because ngspice takes that as the largest step when none is given, so a 300 us start-up run made 6330 time points where its settled stretches need few. A point costs about 30 ms on one copy of the circuit, and most of that is giabo_ctrl's 1556 transistors, which sit still in most decks. A mismatch sample took 52 s with the logic and 10 s with the logic's outputs held by sources (a profiling run only, never a bench).
The start-up, enable, dip, trimstep, supply, noise, stability and test-tracking decks, the trim search and the gm-Rs bench now give a largest step of 500 ns or 1 us, and the mismatch and power-down decks 250 ns. The model bench keeps its steps, since its whole-circuit runs were not compared at longer ones. The start-up deck's supply ramp has a corner every tenth of its length, which holds the steps to 100 ns through the 1 us ramp, so the supply at the detect crossing is still read within 1 mV (known-answer test). Runs at tt, core and bank extracted, against the same decks at their old steps: the mismatch sample took 858 time points instead of 1939, with the same pair differences within 0.0002 % and start-up errors of 0.013 % against 0.017 %; the supply, noise, stability and gm-Rs figures agreed to five digits or more; the enable errors read 0.0080 % against 0.0068 %; the trim search found the same code (0) with 0.068 % against 0.050 %; the test-pin tracking read 0.0106 % against 0.0106 %; the start-up errors (without bypass, see below) read 0.0027 % and 0.0087 % against 0.0029 % and 0.0098 % at 50 ns. The enable deck's first reads were 200 ns averages, which hold no time point at 1 us steps and read zero without an error; they are now read at the point. The main deck keeps 20 ns, since its coupling windows are 100 ns long, and testmux keeps 100 ns, since its disturbance is a peak (0.054 % against 0.043 % with 1 us steps). At 500 ns the known-answer tests of the mismatch and power-down decks read the stand-in's decay 0.05 to 0.06 % off, outside their 0.05 % tolerance, so those two decks step at 250 ns, where the tests pass unchanged. The real circuit was compared at 100 and 500 ns for these decks, not at 250 ns.

## Bypass froze a slow settling tail
The trimstep figure moved with the step size: 0.214 % at 500 ns, 0.326 % at 100 ns, 0.453 % at 50 ns and 0.481 % at 20 ns (tt, TRIM_IN to -42, extracted core and bank). Without `.options bypass=1` the same deck read 0.215 % at 20 ns and at 500 ns. Bypass skips a device whose voltages moved less than its tolerance since it was last evaluated, so at fine steps the devices of a slowly settling node were held at stale currents and the tail read late. It had been set in eight decks for speed (see above, where it had also halved the main deck's coupling charge), but at the new steps it saves about 5 % (a mismatch sample took 52 s with it and 55 s without). It is now set nowhere. The decks that had it were run again in the clean-clone run that followed, except where that run ended in error (see the next entry).

## A deep dip at slow_cold left the timer charged
The sign-off that timed out had already run the dip row: slow_cold missed it on the extracted core, 0.759 % 50 us after a 5 us dip to 0.4 V, where the schematic runs of the start-up repair had read 0.0025 % at most. At 0.4 V and -20 C the start-up gates cannot switch, so cond and sd stay at the collapsed supply and the timer reset stays low, while the timer node falls only to 0.85 V through the keeper. When the supply returns, that still reads as run out, so no bypass runs and the filtered gates recover slowly (IP1 3.3 uA 1 us after the return, 12.2 uA after 22 us). It is not repaired: the timer needs a reset that works at 0.4 V, and the core's layout with it. The row is on the pending list, and "Corners, crossings and operating points" has the probe run.

## The sign-off still outgrew CI with the longer steps
A clean-clone `.ci/run` of the revision with the longer steps passed the unit tests and both block configurations, and the whole circuit's table then took 5358 s on 8 cores and ended in error. The model bench's command ran past signoff's 30 minutes at all three corners (two whole-circuit runs of 417 us with ten serial words each), as did the trim search at slow_cold, and the noise run at tt was killed by the kernel at 6.2 GB resident, with 8 jobs and one side run of ours sharing 24 GB. The dip row missed at slow_cold as listed (0.758 %). The main run at fast_hot and 1.62 V was started last and ran alone for about ten minutes. The longer steps cut the short decks (a start-up run from 199 s to 80 s), but the runs that carry serial traffic, where every TCK edge takes tens of fine steps through 1556 transistors of logic, set the length of the whole run.
The model and trim benches now allow 60 minutes a run, and the cascode_line fault is aimed at main_typical instead of model_agreement, which takes one main run in place of six model runs. Figures that had finished in that run, with core and bank extracted: trim search at tt code 0 with 0.087 % and a supply change of 0.034 %, at fast_hot code -33 with 0.145 %, 0.093 % and 9 steps to the end; trimstep settle 0.497 % at most (slow_cold, to -42), reach 21.86 uA up at slow_cold and 17.90 uA down at fast_hot. The noise deck kept the operating point of each of its six .noise runs, with every device's parameters, and grew by about 0.9 GB a run; it now destroys each run's three plots once the output is read, and peaked at 2.3 GB with the same six figures (4.31303 to 5.38138 nA at tt). The cost of serial traffic and a smaller register are open.

## One trimmed mismatch sample lost 2.4 % at 1.62 V
`make trim-mismatch` (core and bank extracted, tt) had finished 24 of its 30 samples when this revision was written. Every search kept a code between -3 and +2, and the worst output's error averaged 0.58 % (sigma 0.29 %, at most 1.39 %). In sample 12 (code +2) all six outputs read 2.4 % lower at 1.62 V than at 1.8 V, 40 us after the supply step, while at 1.98 V they moved by 0.04 %; the other samples moved by 0.07 % at most. A drop shared by every output points at the core or at a start-up event on the step from 1.8 to 1.62 V rather than at a mirror, but the sample was not rerun with probes, so the cause is open. No CI row covers it, since trim_supply_change is judged at the three corners without mismatch.

## The test-mux runs timed out in the clean-clone sign-off
A clean-clone `.ci/run` of the present revision (empty HOME, 8 cores) passed the unit tests and both block configurations and ended SIGNOFF FAIL after 10391 s: the whole circuit's table took 8751 s and the planted faults 964 s, each fault caught. The model bench and the trim search finished within their 60 minutes, and the noise run within its memory. testmux ran past signoff's 30 minutes at all three corners, so test_tracking and test_disturb gave no value, and dip_recovery missed at slow_cold as listed (0.758 %). testmux keeps its 100 ns steps through 562 us with seven serial words; in the sign-off it shared the cores with signoff's eight jobs and with the model and trim commands' own ngspice runs (load average 11). Run alone afterwards at tt on the idle machine (`signoff sim signoff/giabo.toml testmux --corner tt`, in the same clone) it took 1749 s and read 0.0106 % and 0.0146 %. testmux is now allowed 60 minutes a run, as the model and trim benches are. Its run is not shortened: that needs longer steps away from its selection edges or a smaller register, and the whole sequence still takes longer than CI's 120 minutes on this machine.
The datasheet gives that run's start-up devices, model agreement and trim search. Two more of its figures, core and bank extracted: outputs 20.01 to 20.02 uA at tt and 14.03 to 30.22 uA over the corners, and supply current with PD set 0.276, 0.223 and 0.801 uA at tt, slow_cold and fast_hot, which the next entry explains.

## The power-down current read the register's clock
The clean-clone run above read 0.80 uA of supply current with PD set at fast_hot, where the revision before the trim had read 0.35 uA. When the words grew to 13 bits, the pdkick deck's word that clears PD kept its load edge at 115.5 us but began shifting at 102.5 us, inside the power-down read at 100 to 110 us, and the word that clears KICK likewise began at 202.5 us, inside the kick read at 200 to 210 us. A copy of the fast_hot deck with more reads gave 0.408 uA from 90 to 100 us, 0.408 uA from 100 to 102.5 us and 0.929 uA from 102.5 to 110 us, so the figure held the register's switching current while a word shifts. Each clearing word is now shifted in right after the word before it loads, so no TCK edge falls in either read, and the loads and every other read are where they were. The pdkick bench then read 0.399 uA at fast_hot, with the outputs' power-down and kick currents and the restart errors as before (`signoff sim signoff/giabo.toml pdkick --corner fast_hot`, core and bank extracted). The testtrack deck had the same slip, its second word shifting from 92.5 us through the read at 90 to 95 us; its second word now also shifts right after the first loads, and the bench read 1.0085 % at most over its 30 samples at tt (sample 11), as in the clean-clone run (`signoff sim signoff/giabo.toml testtrack --corner tt`). The stand-ins of both known-answer tests now draw current while TCK is high (0.5 uA from VDD for pdkick, 1 uA into the test pin for testtrack), so a read that overlaps a shifting word fails them. The testmux deck reads the last 5 us of each dwell while the next word is shifting, and was left so (see "The test-mux runs timed out in the clean-clone sign-off").

## The still logic set the length of most runs
CI stopped the previous revision at its 120 minutes while the whole circuit's rows were still running. Most of a whole-circuit run goes to evaluating the logic's 1556 transistors at every Newton iteration, although in most benches they sit still. The nominal mismatch deck at tt, run by hand with ngspice's counters (`rusage all`) and the sign-off's settings, took 126 s: 9 s of netlist expansion and 109 s of transient over 1095 time points and 3667 iterations, about 30 ms an iteration for 2420 transistors, of which the logic is 1556.

In the mismatch, supply, noise and stability benches no logic acts, since TRST_N stays low, TCK still and TRIM_IN at 0 while EN is high or follows the supply. These benches now run giabo_held, which is giabo_open with the logic replaced by one inverter of the kit's inv_1 size on each of its 29 outputs. Each inverter's input is tied so that its output is the logic's level at reset with TRIM_IN at 0, and OFF is driven from EN as in the logic. A unit test compares these levels with the RTL's in Icarus with EN high and low, and checks that giabo_held is giabo_open line for line apart from the logic and that bench/harness_held.sp is bench/harness.sp apart from the top. The start-up, enable, dip, trim-step, power-down and test-mux benches, the test-pin tracking under mismatch, the trim search and the model bench keep the logic's gate netlist, because the logic acts in them at power-up, on EN or through the serial port.

With nominal models (no mismatch) at tt the mismatch deck read the same outputs with either top (20.0202 uA sourced, 20.0129 uA sunk, 0.03637 % from IP1 to IN1), and start-up errors of 0.00290 % and 0.00944 % against 0.00285 % and 0.00944 % with the logic. The noise and stability benches printed the same figures as the clean-clone run, and the supply bench read 0.324709 uA/V of supply rejection against 0.324639 uA/V. The same deck on giabo_held took 33 s (2 s of expansion, 29 s of transient over 1073 points and 3358 iterations, 9 ms an iteration), and a supply, noise or stability run at tt took 44 to 51 s where the clean-clone run had taken 162 to 251 s under its full load. The mismatch samples are new draws. Without the logic's transistors every analog device takes different numbers from the same seed, so sample 1 at tt read 0.608 % from IP1 to IP2 where it had read 0.049 %. Over 20 samples at tt the clean-clone run's largest sigma was 0.47 %, against the 1 % limit.

The main deck now steps at up to 500 ns, and a source with a corner every 40 ns from 99.8 us holds the coupling windows to about 20 ns steps, as before (ngspice steps at every source corner and takes short steps after each). The first grid was a PULSE source with zero pulse width (pulse(0 1 99.8u 10n 10n 0 20n)). ngspice set no breakpoints from it after its first period, so the stand-in of the known-answer test had no time point in the windows before the edges at 100.5 and 101.5 us. Its reference current read 0 and the coupling read about 3800 fC where 0 to 1.5 fC were expected. The grid is now a PWL with a repeated 40 ns segment, whose corners ngspice keeps. At tt it read the same outputs, supply current, start-up current and spread to five digits, and 0.2134 fC of coupling against 0.2135 fC, in 399 s here against 1224 s in the clean-clone run. The testmux deck steps at up to 1 us, with a corner every 250 ns through the 10 us after each load, where the disturbance peaks. At tt it read the same tracking (0.0106 %) and disturbance (0.0146 %) in 1639 s against 1749 s, because nearly all of its time goes to the 196 TCK edges of its seven words, each of which takes tens of short steps through the switching logic. The serial words of the test-mux, model, trim, power-down, trim-step and test-tracking benches are now most of the sign-off's time.

The gate-level shift check of giabo_ctrl (tests/ctrl/run_ctrl_shift.sh) ran past its 300 s time-out twice on an idle core here, where earlier clean-clone runs had passed it, and took 375 s without one. It now runs without a time-out in seconds. The model bench's whole-circuit runs, at tt beside five other runs on 8 cores, had not finished after 35 minutes, so the model and trim benches are allowed 90 minutes a run. Putting the longest benches first in signoff/giabo.toml changed nothing: signoff starts the runs in the order of the rows, the locked rows first, so the model bench started about 15 minutes into the table and the trim search after every locked row. The list is back in its earlier order.

A clean-clone `.ci/run` of this revision (empty HOME, 8 cores) passed the gate-level shift check, the 262 unit tests and both block configurations (SIGNOFF PASS) in its first 19 minutes. The whole circuit's table then ran with 8 to 11 processes on the 8 cores, and every row that had finished after 100 minutes was met, core and bank extracted. The outputs read 20.013 to 20.020 uA at tt and 14.03 to 30.22 uA over the corners, with a spread of 0.128 % and a coupling of 0.275 fC at most. The start-up devices drew 0.450 uA at most, supply rejection was 0.366 uA/V and noise 6.72 nA (fast_hot), and loop gain was -4.83 dB at most. The largest sigma over the 30 mismatch samples at tt was 0.54 %. Test-pin tracking read 0.258 % and disturbance 0.026 % at most (slow_cold), and model agreement 0.304, 0.424 and 1.125 % (tt, slow_cold, fast_hot). The trim search gave the same codes, errors and supply changes as the clean-clone run before it, which the datasheet's "Trim" section gives. The serial-word runs set the length. The model bench took 76 to 78 minutes a corner, the trim search 51 to 58, testmux 37 to 42, a power-down run about 20 and a test-tracking sample about 8. At that rate the whole sequence takes close to three hours on this machine, so it still does not fit CI's 120 minutes here. The serial benches are what remains to shorten, by fewer TCK edges or cheaper ones.

## Most of a whole-circuit run went to the default solver and to full words
ngspice's own counters (`rusage all`) on one test-tracking sample at tt, run by hand with the sign-off's settings, showed where its 612 s went: 3049 time points and 14442 Newton iterations over 13271 equations, with 300 s of device evaluation, 192 s of matrix factoring and 88 s of solving. Each TCK edge took about 26 accepted time points, most of them while the step grew back from a few picoseconds after the edge, at 4.7 iterations a point on average over the run.

KLU now factors the matrix in every whole-circuit transient deck and in the decks that the model bench, the trim search and the gm-Rs bench write (`.options klu`), and in the gate-level shift check. The first try of KLU, on a revision before the trim, had stopped a start from 0 V with "timestep too small" (see "KLU stopped the start from 0 V"); on this revision the start-up bench started at tt, slow_cold and fast_hot with it. Measured by hand at tt, core and bank extracted:
- The test-tracking sample took 286 s against 612 s, over the same 3049 time points, with the same tracking (0.410746 % and 0.120081 %); its factoring fell from 192 s to 31 s.
- The start-up run with a 1 us ramp took 85 s against 174 s, and read 0.00275 % against 0.00280 %; at slow_cold 0.03602 % against 0.03609 %, and at fast_hot the same four figures as the clean-clone run.
- The main bench read the same outputs, supply current, start-up current, spread and coupling (0.213446 fC against 0.213444 fC) in 219 s.
- Supply rejection read 0.324709 uA/V as before, and the gate-level shift check passed its eleven checks in 230 s against 375 s.
- ngspice's noise analysis does not run under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so the noise deck keeps the default solver, and so do the model bench's short core and block runs, two of which hold .noise.

The serial benches also shift fewer bits. TRST_N clears both registers, so a load needs only the bits that change from what the shift register holds, and a 1 us low pulse on TRST_N clears the control register as a tester does:
- testtrack shifts one bit for SEL = 1 and two more for SEL = 5 (5 TCK pulses against 28), with the loads and reads where they were. It read the same tracking, 0.410746 % and 0.120081 % on sample 1, in 129 s a sample.
- pdkick loads PD with four bits and KICK with five (11 TCK pulses against 56), and TRST_N clears each at the time the clearing word used to load. At tt it read the same figures to within 0.3 % of each (power-down current 0.00277 uA against 0.00278 uA, restart errors the same to six digits) in 318 s.
- The model bench's schedule visits SEL 1, 2 and 5, then 3 and 6, then 4, PD and KICK with 23 TCK pulses in all against 140, clears with TRST_N pulses, and ends at 316 us against 417 us. Its whole-circuit runs now take a largest step of 1 us. A run of the earlier schedule at 1.98 V with KLU and 1 us steps read every current within 0.001 % of the clean-clone run's (100 ns steps, default solver) in 22 minutes against 76, and at tt the new schedule read the same agreement, 0.3039 %, at 100 ns and at 1 us steps, its two whole-circuit runs taking 431 and 457 s at 1 us. A unit test replays the schedule through the shift and control registers and checks that each read holds the word its name gives.
- testmux keeps its seven 13-bit words, since its rows are about the selection changes that a full load makes. With KLU it read the same tracking and disturbance (0.0105893 % and 0.0146352 %) in 970 s against 1639 s. The trim search keeps its words too, since TEN is the word's first bit, and found the same code with the same figures (0.0865 % and 0.0340 %) in 21 minutes.

A clean-clone `.ci/run` of this revision (empty HOME, 8 cores) took 80 minutes (4814 s). The gate-level shift check, the 267 unit tests and both block configurations passed (SIGNOFF PASS) in its first 17 minutes. The whole circuit's table took 60 minutes (3597 s) and ended SIGNOFF OPEN: 71 of 72 rows met, with dip_recovery at slow_cold missed at 0.758 % as signoff/pending lists, and the four planted faults caught in 237 s. Its figures, core and bank extracted:
- outputs 20.013 to 20.020 uA at tt and 14.03 to 30.22 uA over the corners, spread 0.128 %, coupling 0.275 fC, supply current 93.44 uA at tt
- start-up devices 0.271, 0.195 and 0.450 uA (tt, slow_cold, fast_hot), supply rejection 0.366 uA/V, noise 6.72 nA and loop gain -4.83 dB at most
- test-pin tracking 0.258 % and disturbance 0.026 % at most, and over the 30 mismatch samples 1.01 % at most (tt, sample 11)
- model agreement 0.304, 0.424 and 1.124 % (tt, slow_cold, fast_hot)
- trim search codes 0, +30 and -33, worst output 0.087, 0.428 and 0.145 % from 20 uA
- supply current with PD set 0.400 uA at fast_hot, and the restart errors after PD and KICK 0.031 % at most
- largest mismatch sigma 0.536 % at tt and 0.643 % at slow_cold, start-up error under mismatch 0.239 % at most

The serial benches no longer set the length alone. The busiest benches by run time summed over their runs were testmux (67 minutes), the trim search (65), test-pin tracking (63), the model bench (60, with two simulations at once), mismatch (53) and main (32). Its runs added up to about 436 minutes in the table's 60, so the 8 cores were nearly always busy, and a shorter sign-off now needs fewer or cheaper runs across these benches, not one of them.

A second clean-clone `.ci/run`, of the revision that added the paragraphs above to README, datasheet and these notes, took 66 minutes (3978 s) on an otherwise idle machine. Its whole-circuit table (3049 s) read the same figures and ended SIGNOFF OPEN on dip_recovery alone, and the four faults were caught in 226 s.

## A conditional netlist broke the kit's parameters
A first way to run the test-tracking bench without the logic's clock was a held selection: giabo_ctrl_held chose its selection inverters with ngspice's `.if (held_sel == k)` blocks. With any `.if` in the deck, ngspice stopped on the kit's own parameters ("Undefined parameter [rrdl]", also with a plain resistor and no held_sel at all), and an instance multiplier of zero for the unused inverter is refused by the kit's BSIM4 model ("multiplier = 0 is not positive"). The held selection was dropped; the bench keeps the real logic and loads its selections with the few bits that change after TRST_N (see the entry above).
