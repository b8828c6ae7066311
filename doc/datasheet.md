# Giabo datasheet

Giabo is a constant-gm bias generator for the PLLs and clock buffers of an accelerator die, on SKY130 (sky130A, 1.8 V devices). A self-biased beta multiplier with K = 4 sets a core current whose transconductance tracks 1/Rs, where Rs is a res_high_po resistor at the source of the wide PMOS in its own n-well. A cascoded PMOS mirror bank behind an RC filter sources four 20 uA outputs (IP1 to IP4), and a cascoded, degenerated NMOS mirror fed from the bank's unfiltered gate sinks two more (IN1, IN2). Each output sees exactly one filter pole, at 15 to 22 kHz over the corners. A start-up branch on its own supply port starts the loop from zero supply and then draws under 0.5 uA. Rs is a fixed part and 79 trim segments with a tap selector, so the absolute current is trimmed to 20 uA per die through a signed 7-bit code, from the static input TRIM_IN in the application or from the serial register in test. A 13-bit serial register, loaded by a production tester, also steers a 1:1 replica of the sourced or of the sunk outputs to the test pin ITEST, powers the block down for a quiescent-current test, or holds the core at zero current to retrigger start-up.

Figures in this datasheet come from these runs:

| Run | What it simulates | Command |
|---|---|---|
| sign-off | the whole circuit with giabo_core and giabo_bank extracted from their layouts (devices and wiring capacitance), the cascode bias, sink, test mux and the logic's gate netlist from their schematics with estimated wire loads. From this revision on, the mismatch, supply, noise and stability benches, in which no logic acts, hold the logic's outputs at their reset levels by one inverter each (giabo_held), the whole-circuit transients factor with KLU, and the test-tracking, power-down and model benches load only the bits that change (Design notes, "Most of a whole-circuit run went to the default solver and to full words") | `make test` (CI), signoff/giabo.toml, results in build/signoff/giabo/spec/table.md |
| block sign-off | giabo_core and giabo_bank alone, extracted | `make test`, signoff/giabo_core.toml and signoff/giabo_bank.toml |
| model | the real-number model, fitted from extracted block runs at each corner (see "Real-number model") | the model bench of the sign-off run |
| curves | the whole circuit as in the sign-off run, swept | `make plots` |
| noise shares | the whole circuit from schematics, typical corner | `make noise-shares` |
| supply detect | the whole circuit as in the sign-off run, startup bench over four ramp times | `signoff sim signoff/giabo.toml startup --corner tt,slow_cold,fast_hot --at tramp=1u,10u,30u,100u` |
| open cascode | the whole circuit as in the sign-off run, testmux bench at slow_cold, and a copy of its deck with one output cascode opened (see "Test mode") | `signoff sim signoff/giabo.toml testmux --corner slow_cold`, then `ngspice -b run.sp` on the edited copy |
| trim extremes | the trim bench at sf, -20 C, 1.62 V and fs, 110 C, 1.98 V, core and bank extracted | `signoff sim sim/crossings.toml trim --corner sf_cold,fs_hot` |
| trim, schematic | the trim bench at the three corners from schematics, with the tap switches of standard VT that the trim's review replaced | `signoff sim signoff/giabo.toml trim --schematic` |

The tables of "Electrical characteristics", "Start-up", "Enable, power-down and retrigger", "Test mode", "Supply rejection" and "Noise" give the sign-off run of the revision before the trim, except where a row names a later run.

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 110 C, resistors and capacitors low).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, junction -20 to 110 C |
| EN | input | block enabled when high; low turns every branch off |
| TCK | input | test clock; the register acts on its rising edge |
| TDI | input | serial data, bit 12 of a word first |
| TLD | input | high at a rising TCK edge loads the control register instead of shifting |
| TRST_N | input | asynchronous clear of both registers, active low; tied low in the application |
| TDO | output | bit 12 of the shift register, for chain tests |
| TRIM_IN[6:0] | input | static trim code, two's complement, from the die's fuses or a configuration register; used while TEN is clear |
| IP1 to IP4 | output | 20 uA sourced into a next stage near 0.7 V |
| IN1, IN2 | output | 20 uA sunk from a next stage near 0.7 V |
| ITEST | output | replica of the selected output; high impedance when none is selected |

The outputs are specified into a next stage held at 0.7 V. The benches load each pin with 1 kOhm and 1 pF to a 0.7 V source.

## Test register

| Bits | Name | Reset | Effect |
|---|---|---|---|
| 2:0 | SEL | 0 | 1 to 4 select IP1 to IP4, 5 and 6 select IN1 and IN2, 0 and 7 select nothing |
| 3 | PD | 0 | turns the whole block off for the quiescent-current test, ITEST included |
| 4 | KICK | 0 | holds the core loop at zero current; on release the start-up restarts it |
| 11:5 | TRIM | 0 | trim code, two's complement, used in place of TRIM_IN while TEN is set |
| 12 | TEN | 0 | selects TRIM over TRIM_IN |

Each rising TCK edge with TLD low shifts TDI into the shift register, so thirteen edges place a word, bit 12 first. A fourteenth rising edge with TLD high copies the shift register into the control register and does not shift. To select IN1 (SEL = 5) with the trim left to TRIM_IN, for example, the tester sends eight zeros, then 0, 0, 1, 0, 1, and raises TLD for one more edge. TRST_N must be high for a word to load, and TRST_N low clears both registers at once, so with TRST_N tied low in the application TEN is clear and TRIM_IN sets the trim. EN, PD and the trim code act without a clock, so the block starts from EN and TRIM_IN alone. Since TRST_N leaves the shift register at zero, a tester may shift only the bits that differ from what it holds: after TRST_N, one edge with TDI high and a load edge select IP1, and two more edges (TDI 0, then 1) and a load edge select IN1. The test-tracking, power-down and model benches load this way, and a 1 us low pulse on TRST_N clears PD or KICK; testmux and the trim search send whole words.

The register was placed and routed through the kit's stock OpenROAD flow (sky130_fd_sc_hd, 60 x 60 um die) and timed with its routed parasitics at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. These are the worst of the kit's 1.60 V and 1.95 V views here: on the register of the revision before the trim, the flow script run by hand with the 100 C views gave 6.16 ns of setup slack and 0.264 ns of hold slack.

| Timing, TCK at 50 MHz | Value | Source |
|---|---|---|
| TDI and TLD valid after a rising TCK edge | at most 8 ns | constraint of the flow |
| TDI and TLD held after a rising TCK edge | at least 2 ns | constraint of the flow |
| TDO valid after a rising TCK edge | at most 12 ns | constraint of the flow |
| worst setup slack | 4.04 ns (slow corner) | flow bench, clean-clone run of the present revision |
| worst hold slack | 0.250 ns (fast corner) | flow bench, clean-clone run of the present revision |
| routing DRC, antenna and unrouted-net violations | 0 | flow bench, clean-clone run of the present revision |

The self-checking testbench (bench/logic_tb.sv) drives the register around the real-number model and made 1518 checks with no failure (clean-clone run of the present revision): every selection, PD and KICK and their release, TDO, a word loaded one clock early and one late, EN, TRST_N while running, outputs held while a word shifts, every trim code through TRIM_IN and through the register with one row and one column line low, codes beyond both ends, and TEN's override of TRIM_IN and its clearing. The reset test found no unknown output after TRST_N, on the RTL and on the gate netlist (sign-off run, logic bench).

EN and TRST_N reach the analog controls within 10 ns at both corners. The analog blocks take microseconds to respond, so these paths have no hold requirement.

## Operation

### Bias lines

The cascode lines come from diodes that track the devices they bias. vcp, for the bank's cascodes and the sink's feed cascode, is an LVT diode at about 1.5 times the output mirrors' current density (1.44 to 1.49 over the corners, giabo_core and giabo_cbias alone at the untrimmed code, schematic). vcs, an NMOS diode, biases the sink's cascodes, whose drains sit at the 0.7 V pins, and vcn sits a resistor step above it for the core's and the bank's NMOS cascodes. The core's wide PMOS has a cascode line of its own, vcq, from a standard-VT diode. Every PMOS cascode on vpr and vpf, the sink's feed cascode included, is the same 12/0.5 um finger, so every mirror on those gates sits at one drain voltage. Every conducting mirror and cascode keeps at least 53 mV of VDS - VDSAT at the three corners and at five crossings of the specification's ranges (`make oppoints`, schematic). The tightest is the sink's feed cascode at ff, 110 C and 1.62 V with low R and C.

### Start-up

The loop has a second stable state at zero current, so a start-up branch watches it. A sense device compares a 1/16 copy of the unit PMOS current with a weak chain of long NMOS devices (about 0.1 uA). While the loop is off, injectors pull the core's PMOS gate line and the wide branch's cascode line vcq down until the loop conducts. Once the loop conducts and the supply detect's output is high, a timer of 6 to 11 us keeps both filter resistors shorted. The filtered gates then follow their references while these slew, and when the timer runs out the filter settles the last millivolts with its 7 to 10.5 us time constant. Each filter capacitor returns to the rail of its own mirror (the bank's to VDD, the sink's to VSS), so the filtered gates also follow a ramping supply.

The sense and the supply detect stay on after the start, at a fraction of a microamp. While the loop does not conduct, or the supply is below the detect level, the timer is held reset, so FAST stays high and the injectors stay armed. Below about 1.2 V the sense's weak chain carries almost nothing, so a leakage copy of the sense device, eight times wider with its gate at VDDS and mirrored four times, holds the sense low until the loop carries a few percent of its current. A supply dip that stops the loop or takes the supply below the detect level therefore ends with a whole bypass, as a start does, and at tt and fast_hot every output is back within 0.2 % of its settled value 50 us after the supply returns from a 5 us dip to 0.4 V or a 20 us dip to 1.0 V (dip_recovery). At slow_cold the 5 us dip to 0.4 V is not caught: at -20 C the start-up gates cannot switch at 0.4 V, so the timer is not reset, no bypass follows, and the outputs are still 0.76 % low 50 us after the supply returns (see "Known limits"). Every start-up device runs from the core's own supply port VDDS, which the top level ties to VDD. The main bench reads the current of VDDS on its own for the start-up row of "Electrical characteristics".

| Start-up, from the supply crossing 1.62 V on a 1 us ramp | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| IP1 at half its current | 15.8 us | 21.9 us | 13.7 us | model parameters, extracted core and bank |
| IN1 at half its current, after IP1 | 2.1 us | 2.8 us | 1.2 us | model parameters, extracted core and bank |
| end of the filter bypass | 21.4 us | 28.5 us | 17.6 us | model parameters, extracted core and bank |
| output error 50 us after the crossing, 1 us and 100 us ramps | | 0.150 % (worst) | | sign-off run, startup bench |

With its lines loaded by the bank and sink, the core first rises to a VGN of about 0.65 V and conducts fully some 5 us later (tt, a scratch copy of the start-up curve's deck with the core's nets saved). The core and cascode bias alone, without the bank and sink, reach half their current 5.2 us after the crossing (the first version of the model bench, tt).

The supply detect compares a copy of the core current, drawn through two stacked NMOS diodes, with a copy of half that current. Both copies are taken from the core's PMOS gate line, so the detect can only compare while the loop conducts. With the loop off neither branch carries current and nothing holds the output low, so it may rise with the supply. The supply at which the output last rises therefore depends on how far the loop has started at each point of the ramp, so it changes with the ramp time:

| Supply at the detect's last rising edge, ramp from 0 V in | 1 us | 10 us | 30 us | 100 us |
|---|---|---|---|---|
| tt, ramp to 1.8 V | 1.80 V | 1.80 V | 1.61 V | 1.25 V |
| slow_cold, ramp to 1.62 V | 1.62 V | 1.62 V | 1.58 V | 1.36 V |
| fast_hot, ramp to 1.98 V | 1.64 V | 1.20 V | 1.01 V | 0.83 V |

The levels are the startup bench's supply_detect_v in the supply detect run, on the whole circuit with the core and bank extracted, from the revision before the trim; the detect was resized with the start-up's repair and this table was not made again. On every one of these ramps the outputs were within 0.15 % of their final value 50 us after the supply crossed 1.62 V. On the 1 us and 10 us ramps at tt and slow_cold the output last rises after the ramp has ended, as the loop starts, so the table gives the full supply. At fast_hot the output rises before the loop starts. On the 30 us and 100 us ramps, for example, it rose at 1.01 V and 0.83 V, while the loop began to conduct only at about 1.8 V and 1.2 V (copies of those decks with the core's nets saved). The timer still waits for the loop, because it needs the sense as well and its charge current is also a copy of the core current.

### Enable, power-down and retrigger

EN low, PD set or KICK set discharges the timer, so every later start gets the whole bypass. EN low and PD turn every branch off, pull the filtered gates to their rails through the bypass switches and take ITEST to high impedance. No pull device sits on a filtered gate itself, so nothing leaks into it while the block runs. KICK collapses only the core loop and leaves the start-up armed, so clearing it exercises the same start as power-up. After EN rises, PD is cleared or KICK is released, IP1 reaches half its current within 1.5 to 2.3 us and the bypass lasts 6 to 11 us (model parameters, extracted core and bank).

| Operation | Limit | Worst | Source |
|---|---|---|---|
| output error 50 us after EN rises | at most 1 % | 0.058 % (slow_cold) | sign-off run, enable bench |
| output error 50 us after EN returns from 1 us low | at most 1 % | 0.0018 % (slow_cold) | sign-off run, enable bench |
| supply current with PD set | at most 2 uA | 0.40 uA (fast_hot) | pdkick bench in the clean-clone run of the present revision (Design notes, "Most of a whole-circuit run went to the default solver and to full words"); the reason it moved from 0.80 uA is in Design notes, "The power-down current read the register's clock" |
| each output and ITEST with PD set | at most 0.1 uA | 0.0057 uA (fast_hot) | sign-off run, pdkick bench |
| each output and ITEST while KICK is set | at most 0.1 uA | 0.0056 uA (fast_hot, also at 1.62 V) | sign-off run, pdkick bench |
| output error 50 us after PD is cleared or KICK released | at most 1 % | 0.027 % (slow_cold) | sign-off run, pdkick bench |

### Test mode

Each side of the block has one 1:1 replica of its output device on the shared filtered gate (vpf for the sourced side, vnf for the sunk side). Its cascode has a line of its own, taken from vcp or vcs through an RC filter. The replica always conducts, into a local dump that sits near the pin voltage (a wide NMOS diode for the sourced replica, an NMOS follower for the sunk one), and the selected side's replica is switched to ITEST instead, which the tester holds near 0.7 V. A selection change therefore steps the replica's drain by a few hundred millivolts at most and moves no output gate or cascode line. Mismatch between a replica and its output is part of the tracking figure below.

| Test mode | Limit | Worst | Source |
|---|---|---|---|
| ITEST against the selected output | within 2 % | 0.26 % (slow_cold) | sign-off run, testmux bench |
| ITEST against IP1 and IN1, every one of 30 mismatch samples | within 2 % | 1.01 % (tt, sample 11) | testtrack bench in the clean-clone run of the present revision (Design notes, "Most of a whole-circuit run went to the default solver and to full words") |
| change of any functional output when the selection changes | at most 0.2 % | 0.026 % (slow_cold) | sign-off run, testmux bench |

Because there is only one replica a side, SEL 1 to 4 all put the sourced replica on ITEST and repeat one measurement, and SEL 5 and 6 repeat another. A tester therefore screens the core, the cascode bias, the shared gate lines with their filters, and the two replicas. It does not screen each output device or its cascode. For example, with the drains of IP3's output cascode (all four fingers) opened in the extracted bank at slow_cold, IP3 carries no current, while ITEST with SEL = 3 reads the same as on a good die:

| slow_cold, core and bank extracted | IP3 | ITEST with SEL = 3 |
|---|---|---|
| good die | 14.082 uA | 14.052 uA |
| drains of IP3's output cascode open | 0.000 uA | 14.052 uA |

Both rows come from the open cascode run. The open case is a copy of the good die's deck with the four fingers' drains moved from IP3 to an unconnected node in the extracted bank. Both are averages over the last 5 us of the SEL = 3 dwell. The open case needed two added measures for them, because the bench prints no figure once an output is dead. Always-on replicas for every output would catch this case, but the four extra replicas would draw another 80 uA and break the supply-current limit.

## Trim

Untrimmed, the constant-gm current follows mobility and the sheet resistance of res_high_po, so the outputs run from about 14 uA at slow_cold to about 30 uA at fast_hot. Rs is therefore a fixed part of twelve 5.73 um strips and 79 trim segments in one evenly spaced strip array, and a tap selector joins one of its 80 taps to VDD. Each segment is two strips in parallel, sized so that a tap adds 0.9 % of the Rs below it, which is about 1.2 % of the output because the core runs in moderate inversion (current as Rs to about the -1.35). A short strip's own head resistance would make a single-strip segment about twice that at the low-Rs end.

Each tap reaches VDD through a row switch and a column switch in series, and the logic turns on exactly one row and one column, so exactly one tap conducts at every code. The switch pair adds about 0.4 kOhm, which follows the supply and temperature through its gate drive (gate at VSS, channel near VDD). The unit PMOS has an identical, always-on pair in its source, so both branches of the loop drop the same resistance and the loop sees only the strips between. gm times Rs, counting the strips and the switch pair in the current path, stays within 1 % of its untrimmed value at both ends of the range.

### Code

The trim code is a signed 7-bit offset from the untrimmed tap (two's complement). Code 0 selects tap 37, each code up selects one tap lower, so the current rises with the code, and the range is -42 to +37. Codes beyond the range hold the end taps. A cleared register and an unfused TRIM_IN of all zeros both give code 0, at which every row of the specification is judged.

| Source of the code | When |
|---|---|
| TRIM_IN[6:0], from the die's fuses or a configuration register | TEN clear, which includes TRST_N low as in the application |
| TRIM in the test register | TEN set, in test |

TRIM_IN is decoded without a clock and may change at any time, including after the block has started, as fuse data usually arrive. A change is not treated as a start: the core moves at once and the outputs follow through their filters. After TRIM_IN steps from 0 to either end of the range, every output is within 1 % of its final value 50 us later (0.50 % at most, slow_cold, step to -42, trimstep bench in the last clean-clone run, core and bank extracted). A die may also power up with its fused code, and the start-up rows hold with TRIM_IN at either end.

### Production trim

The tester holds ITEST at 0.7 V, sets SEL = 1 (the sourced replica) and searches the code by successive approximation on ITEST against 20 uA, then compares the two neighbouring codes and keeps the nearer. Each word is {TEN = 1, TRIM, KICK = 0, PD = 0, SEL = 001}, 13 bits sent MSB first and loaded with one more edge with TLD high. Code +5, for example, is sent as 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 1. Code -35 is 1011101 in the TRIM field.

| Step | Code tried | Kept if ITEST is at most 20 uA |
|---|---|---|
| 1 | 0 | set the sign: search 0 to +63, else -64 to -1 |
| 2 to 7 | the code so far plus 32, 16, 8, 4, 2, 1 | the bit |
| 8 | the code found and the next code up | the one nearer 20 uA |

ITEST is read 40 us after each load, because the filters take 7 to 10.5 us a time constant and a first step of 32 codes moves the current by about 45 %. At a TCK of 20 MHz a word takes 0.7 us, so a search of nine loads takes about 0.4 ms. The code found is then written to the fuses, and TRIM_IN takes over once TRST_N is low.

### Trimmed accuracy

| Corner | Code found | Searches | Worst output against 20 uA | Change from 1.62 to 1.98 V at that code | Steps to the nearer end |
|---|---|---|---|---|---|
| tt | 0 | 7 | 0.125 % | 0.15 % | 37 |
| slow_cold | +30 | 7 | 0.41 % | 0.11 % | 7 |
| fast_hot | -35 | 7 | 0.44 % | 0.14 % | 7 |
| sf, -20 C, 1.62 V, high R and C | +33 | 7 | 0.53 % | 0.01 % | 4 |
| fs, 110 C, 1.98 V, low R and C | -37 | 7 | 0.03 % | 0.13 % | 5 |

The three corners come from the trim bench on the schematic (`signoff sim signoff/giabo.toml trim --schematic`, with the tap switches of standard VT), and the two extremes from the same bench with core and bank extracted and high-VT tap switches (`signoff sim sim/crossings.toml trim --corner sf_cold,fs_hot`). The sign-off run repeats the three corners with core and bank extracted. In the clean-clone run of the present revision (Design notes, "Most of a whole-circuit run went to the default solver and to full words") it left the worst output 0.087 % from 20 uA at tt (code 0, supply change 0.034 %), 0.43 % at slow_cold (7 steps from the end, 0.11 %) and 0.145 % at fast_hot (code -33, 0.093 %, 9 steps from the end). The step between codes is 1.09 to 1.27 % of the loop current over every code at the three corners (coresteps bench of the block sign-off, giabo_core extracted), so a search that keeps the nearer neighbour leaves at most about 0.64 % of quantisation, plus the mirror errors of each output against the replica.

Under mismatch the trimmed error of an output adds its ratio to the sourced replica on ITEST, which the search trims, to the quantisation. `make trim-mismatch` ran the search on mismatch samples at tt, core and bank extracted, and 24 of its 30 samples had finished when this revision was written. The worst output's error against 20 uA after the search averaged 0.58 % with a sigma of 0.29 % and reached 1.39 % at most (nominal tt: 0.087 %), with codes from -3 to +2. The change from 1.62 to 1.98 V at the code found stayed within 0.07 % in all but one sample, which read 2.39 % (sample 12): all six outputs were 2.4 % lower at 1.62 V than at 1.8 V. Its cause was not traced (see "Known limits").

### Output against temperature after a trim at 27 C

A constant-gm current keeps its temperature slope after the trim, which sets only its value at the temperature of the search. At tt the search keeps code 0, and the outputs then read 17.42 uA at -20 C, 19.97 uA at 27 C and 22.80 uA at 110 C (gmrs bench at tt over temperature, core and bank extracted). A part trimmed at 27 C and run at ss, -20 C, 1.62 V reads about 12.8 % low, and one at ff, 110 C, 1.98 V about 15.6 % high (schematic, tap found at 27 C and 1.8 V carried to the corner).

## Electrical characteristics

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| output current | 19.4 to 20.6 uA at tt, 10 to 40 uA at every corner | 19.96 uA | 14.08 uA | 29.69 uA | sign-off run, main bench |
| spread of the six outputs | at most 0.5 % | 0.037 % | 0.117 % | 0.125 % | sign-off run, main bench |
| change across 1.62 to 1.98 V | at most 3 % (stretch 1 %) | 0.44 % | 0.50 % | 0.68 % | sign-off run, supply bench |
| current per volt of supply ripple, greatest from 1 kHz to 1 MHz | at most 0.4 uA/V | 0.337 uA/V | 0.353 uA/V | 0.378 uA/V | sign-off run, supply bench |
| charge from a 0.5 V, 1 ns step on another output's pin | at most 1 fC | 0.256 fC | 0.232 fC | 0.302 fC | sign-off run, main bench |
| supply current, less the delivered outputs | at most 100 uA at tt | 92.8 uA | 65.4 uA | 138.0 uA | sign-off run, main bench |
| start-up devices, after the start | at most 1 uA | 0.271 uA | 0.195 uA | 0.450 uA | main bench in the clean-clone run of the present revision (Design notes, "Most of a whole-circuit run went to the default solver and to full words") |
| gm Rs of the unit PMOS, change from tt, worst over -20, 27 and 110 C | within 10 % | -0.53 % | -0.71 % | -1.47 % | sign-off run, gmrs bench |
| core loop gain | at most -2 dB | -5.28 dB | -5.48 dB | -5.11 dB | sign-off run, stability bench |
| output noise, 10 kHz to 10 MHz | at most 12 nA (stretch 8 nA) | 5.34 nA | 4.47 nA | 6.65 nA | sign-off run, noise bench |
| sigma of any output pair, 30 samples | at most 1 % | 0.43 % | 0.49 % | 0.40 % | sign-off run, mismatch bench |

The output current follows the constant-gm law, so it moves with mobility and with the sheet resistance of res_high_po from corner to corner. The rows of this table are taken at the untrimmed code 0, as the specification's are, and the trim brings every corner to 20 uA (see "Trim").

Both stretch rows are met: the supply sensitivity reaches 0.68 % against 1 %, and the noise 6.65 nA against 8 nA.

The coupling figure is the largest charge, within 100 ns of the edge, that a step of IP1's pin to 0.2 V or IN1's to 1.2 V and back moves into each other output. The worst receiver is IN2, through the sink's shared cascode line. Between sourced outputs the drawn bank leaves 0.23 fF, where one output's drain riser crosses another's line.

## Supply rejection

Each filtered gate's MIM returns to the rail of its own mirror, so the gate follows the supply above the filter's corner, and the outputs' supply rejection is set by what else the gate and the pins see. vpf runs between VDD lines over the bank's own n-well and sees 26 fF to VSS and 6 fF to VPR against about 32 pF in all (extracted giabo_bank). The bank's cascodes drain on their shared middle strips, and each output line runs between VSS lines with 1.7 fF to VDD. Above a few MHz the output cascodes' gate-drain overlap and drain junction in their VDD well set the figure, which is physical.

| Current per volt of supply ripple | 1 kHz to 1 MHz, greatest | 10 MHz | 100 MHz |
|---|---|---|---|
| IP1, tt | 0.329 uA/V | 1.89 uA/V | 15.4 uA/V |
| IP1, slow_cold | 0.346 uA/V | 1.97 uA/V | 16.0 uA/V |
| IP1, fast_hot | 0.371 uA/V | 1.86 uA/V | 15.0 uA/V |
| IN1, tt | 0.235 uA/V | 0.32 uA/V | 0.66 uA/V |
| IN1, slow_cold | 0.233 uA/V | 0.33 uA/V | 0.61 uA/V |
| IN1, fast_hot | 0.316 uA/V | 0.22 uA/V | 0.50 uA/V |

These come from the supply bench of the sign-off run (an ac run at the corner's supply, after a settled start, with EN on VDD and the pins held at 0.7 V), and the worst of IP1 to IP4 is 0.378 uA/V at fast_hot. Below a few kHz the figure is the core's own supply sensitivity, about 1 %/V. 0.4 uA/V is -34 dB against 20 uA. The curve is drawn by `make plot-ripple` from the same bench:

![Supply rejection](plot_ripple.png)

## Noise

The noise rows are integrated from 10 kHz to 10 MHz by .noise of the whole circuit at its live operating point (sign-off run, noise bench). The sunk outputs are the noisier ones:

| Output | tt | slow_cold | fast_hot |
|---|---|---|---|
| IP1 to IP4 | 4.28 nA | 3.62 nA | 5.29 nA |
| IN1, IN2 | 5.34 nA | 4.47 nA | 6.65 nA |

At tt the share table of `make noise-shares` (schematic, 4.30 nA on IP1 and 5.35 nA on IN1, run on the present revision) gives these main contributors:

| Contributor | Share of IP1 | Share of IN1 |
|---|---|---|
| output device (bank xo1, sink xo1) | 71.6 % | 35.5 % |
| sink degeneration resistor of IN1 (xor1) | | 45.6 % |
| core NMOS pair (xn1, xn2), mostly flicker | 15.2 % | 9.2 % |
| bank feed NMOS (xnf), mostly flicker | 2.1 % | 1.2 % |
| core PMOS (xpu, xpw) | 2.7 % | 1.2 % (xpu) |
| bank filter resistors, all eight | 4.3 % | |

Note that the kit's res_high_po model has no flicker term: every resistor row of the share table has a 1/f part of exactly zero. The degeneration resistors give 46 % of IN1's noise, so the sunk outputs' figures are optimistic by whatever flicker these resistors have on silicon. For the sourced outputs the eight filter strips give 4.3 % of the noise power and the core's degeneration resistor 1.3 %, so their figures are affected much less.

ngspice's devices are silent in a transient, so no bench shows this noise in the time domain.

## Real-number model

model/giabo_model.sv is a real-number SystemVerilog model of the whole block around the RTL of giabo_ctrl. It gives each output and ITEST in uA against supply, temperature, EN, TRIM_IN and the test register with its trim field and enable, with the start-up delay and each output's integrated noise. The process corner enters through its parameters:

- each output is the core's branch current times its mirror ratio, each moving linearly with supply about 1.8 V, and the core current also with temperature,
- the core current scales with the tap that the logic's row and column lines select, through gains fitted at taps 0, 17, 57 and 79 (codes +37, +20, -20 and -42), and a code change settles through each filter's time constant,
- ITEST is the selected output times its replica ratio,
- after a start the outputs stay off for the loop's delay, sit at the core's error while the bypass is on, and then settle with the filter's time constant,
- the noise of each output is the block's own .noise plus the core's VGN noise through the block's transfer.

The model bench (scripts/model_bench.py) fits every parameter at the corner from block runs of the extracted netlists: giabo_core with giabo_cbias at 1.70, 1.80 and 1.90 V and 15 C away from the corner for the current and its slopes, one start of the core and cascode bias loaded by the bank, sink and test mux, from zero supply and after an EN pulse, for the delays, and giabo_bank, giabo_sink and giabo_tmux driven from the core's lines for the ratios, the replicas, the filter corner and their own noise. It then compares the model with the whole extracted circuit at 1.62 and 1.98 V, which no fit uses, through every test setting (each SEL, PD and its clearing by TRST_N, KICK and its clearing, EN low), and at both ends of the trim range: TRIM_IN steps to -42 during power-down on the 1.62 V run and to +37 on the 1.98 V run. The error is taken against the model's functional current of that output.

| Model | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| worst output or ITEST error against the transistors | within 3 % | 0.304 % | 0.424 % | 1.124 % | model bench in the clean-clone run of the present revision (Design notes, "Most of a whole-circuit run went to the default solver and to full words") |
| core branch current at 1.8 V | | 10.05 uA | 7.12 uA | 14.87 uA | model parameters, extracted core |
| core current change per volt | | 0.66 % | 0.74 % | 1.01 % | model parameters, extracted core |
| core current change per kelvin | | 0.21 % | 0.33 % | 0.11 % | model parameters, extracted core |
| filter time constant, sourced and sunk | | 8.3, 8.7 us | 9.4, 10.4 us | 7.3, 7.2 us | model parameters, extracted bank |
| noise of IP1 and IN1 | | 4.24, 5.31 nA | 3.59, 4.44 nA | 5.25, 6.61 nA | model, from block .noise runs |

The agreement row is of the present model and circuit, with the trim ends described above. The worst case is the sourced outputs at fast_hot with code +37 and 1.98 V, where the model reads 47.23 uA against the transistors' 47.76 uA. The other rows are of the model before the trim.

The model's noise is an estimate from .noise runs of the blocks. It leaves out the noise of the cascode lines vcn, vcp and vcs and reads 1 to 4 % below the noise bench on the whole extracted circuit. Below 1.62 V the model holds every output at zero, while the circuit conducts from about 0.9 V on a slow ramp. The model's mirror ratios do not move with temperature.

## Layout

giabo_core (72516 um2) and giabo_bank (44692 um2) are drawn by layout/giabo_layout.py and pass DRC and LVS in their block sign-off runs. The core's Rs is one array of 5.73 um strips at one pitch, the fixed part in the bottom row and the trim segments in ten rows above it, run as a serpentine with a dummy strip at each end of every row, all in one n-well at VDD. Each tap's row and column switches share one diffusion in the band above their row, with the row lines along the bands and the column lines across them, and the compensating pair is drawn as one more pair in the band of the untrimmed tap, in the same orientation. The bank's outputs, replica and reference diode are unit fingers in one row about a common centroid with end dummies, and the filter and Rs strips are evenly spaced with a dummy strip at each side. The core's NMOS pair is ABBA with end dummies, and the wide PMOS sits in its own n-well between the two halves of the unit PMOS. The bank's buses run under the cascode row in this order: VDD, vcpr, VSS, VCP, then each output between VSS lines, then VPR, and vpf between VDD lines, and its n-well runs under the vpf lines and the filter MIM's upper rows. The block sign-off row of giabo_bank holds each output and the replica within 0.207 % of twice the feed current (fast_hot, extracted).

![giabo_core](layout_giabo_core.png)

![giabo_bank](layout_giabo_bank.png)

## Curves

The curves are drawn by scripts/plots.py from the runs of `make plots`, which simulates the whole circuit with the core and bank extracted, as the sign-off run does. The four curves below were drawn before the bank's repair (shielded buses, short cascodes, a larger filter MIM) and were not drawn again, so their figures are those of the earlier bank; the supply-rejection curve above is of the present one. Each supply and temperature point is a start from zero supply, and the supply and temperature curves show the least and the greatest of the six outputs. At tt each output moves by about 0.35 % from 1.62 to 1.98 V, and at 1.8 V the current rises from 17.4 uA at -20 C to 22.6 uA at 110 C. The noise density of IP1 is 18.5 pA/sqrt(Hz) at 10 kHz, where the core's NMOS flicker dominates, and 1.2 pA/sqrt(Hz) at 1 MHz.

![Output current against supply](plot_supply.png)

![Output current against temperature](plot_temperature.png)

![Start-up from 0 V](plot_startup.png)

![Output noise density](plot_noise.png)

## Known limits

- ITEST reads one replica for IP1 to IP4 and one for IN1 and IN2, so it screens the core, the shared gate lines and the replicas but not each output device. An open output cascode passes the test pin (see "Test mode").
- The supply detect's level depends on the ramp time and is only meaningful once the loop conducts (see "Start-up").
- The trim sets the current at the temperature and supply of the search. The constant-gm current keeps its slope over temperature after it (17.4 to 22.8 uA from -20 to 110 C at tt, see "Trim").
- At slow_cold a 5 us dip of the supply to 0.4 V leaves the timer charged, so the outputs recover without a bypass and are 0.76 % low 50 us after the supply returns, against the 0.2 % of dip_recovery (extracted core, listed in signoff/pending). At sf, -20 C, 1.62 V a 20 us dip to 1.0 V still leaves 0.41 %, and at fs, 110 C, 1.62 V three devices leave saturation at the untrimmed code ("Corners, crossings and operating points").
- Under mismatch the trim search left the worst output within 1.39 % of 20 uA in 24 samples at tt, and one of them lost 2.4 % of every output at 1.62 V at its code (2.39 % from 1.62 to 1.98 V, against 1 % for the trim's supply change). Its cause was not traced.
- The sourced outputs keep 6 % of margin on supply rejection (0.378 uA/V at fast_hot against 0.4 uA/V). A larger filter MIM would give more, but it lengthened the start-up error at slow_cold, and deeper mirrors would take the sink feed's headroom at ff, 110 C and 1.62 V (Design notes, "Supply rejection of the sourced outputs lost in extraction").
- res_high_po has no flicker term in the kit's model, so the sunk outputs' noise is optimistic (see "Noise").
- The model holds the outputs at zero below 1.62 V and leaves the cascode lines' noise out.
- The logic's slack was taken with the flow's typical extraction at both Liberty corners.
