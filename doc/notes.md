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
With two nfet_01v8 diodes of 1/4 um the detect tripped at 1.58 V (tt), 1.62 V (slow_cold, the very end of the ramp) and 1.53 V (fast_hot), read from the startup bench with a 100 us ramp (`supply_detect_v`). Diodes of 4/1 um gave 1.23, 1.30 and 1.16 V. The diodes are now 1.5/1 um, which gives 1.39 V at tt, 1.37 V at slow_cold and 1.29 V at fast_hot, inside the 1.2 to 1.5 V window at all three corners.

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
