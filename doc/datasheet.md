# Giabo datasheet

Giabo is a constant-gm bias generator for the PLLs and clock buffers of an accelerator die, on SKY130 (sky130A, 1.8 V devices). A self-biased beta multiplier with K = 4 sets a core current whose transconductance tracks 1/Rs, where Rs is a res_high_po resistor at the source of the wide PMOS in its own n-well. A cascoded PMOS mirror bank behind an RC filter sources four 20 uA outputs (IP1 to IP4), and a cascoded, degenerated NMOS mirror fed from the bank's unfiltered gate sinks two more (IN1, IN2). Each output sees exactly one filter pole, at 15 to 22 kHz over the corners. A start-up branch on its own supply port starts the loop from zero supply and then draws about 0.15 uA. A 5-bit serial register, loaded by a production tester, steers a 1:1 replica of any output to the test pin ITEST, powers the block down for a quiescent-current test, or holds the core at zero current to retrigger start-up. No trim is applied.

Figures in this datasheet come from these runs:

| Run | What it simulates | Command |
|---|---|---|
| sign-off | the whole circuit with giabo_core and giabo_bank extracted from their layouts (devices and wiring capacitance), the cascode bias, sink, test mux and the logic's gate netlist from their schematics with estimated wire loads | `make test` (CI), signoff/giabo.toml, results in build/signoff/giabo/spec/table.md |
| block sign-off | giabo_core and giabo_bank alone, extracted | `make test`, signoff/giabo_core.toml and signoff/giabo_bank.toml |
| model | the real-number model, fitted from extracted block runs at each corner (see "Real-number model") | the model bench of the sign-off run |
| curves | the whole circuit as in the sign-off run, swept | `make plots` |
| noise shares | the whole circuit from schematics, typical corner | `make noise-shares` |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 110 C, resistors and capacitors low).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, junction -20 to 110 C |
| EN | input | block enabled when high; low turns every branch off |
| TCK | input | test clock; the register acts on its rising edge |
| TDI | input | serial data, bit 4 of a word first |
| TLD | input | high at a rising TCK edge loads the control register instead of shifting |
| TRST_N | input | asynchronous clear of both registers, active low; tied low in the application |
| TDO | output | bit 4 of the shift register, for chain tests |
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

Each rising TCK edge with TLD low shifts TDI into the shift register, so five edges place a word, bit 4 first. A sixth rising edge with TLD high copies the shift register into the control register and does not shift. To select IN1 (SEL = 5), for example, the tester sends 0, 0, 1, 0, 1 and then raises TLD for one more edge. TRST_N must be high for a word to load, and TRST_N low clears both registers at once. EN and PD act without a clock, so with TRST_N tied low the block starts from EN alone.

The register was placed and routed through the kit's stock OpenROAD flow (sky130_fd_sc_hd, 60 x 60 um die) and timed with its routed parasitics at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. These are the worst of the kit's 1.60 V and 1.95 V views here: the flow script run by hand with the 100 C views gave 6.16 ns of setup slack and 0.264 ns of hold slack.

| Timing, TCK at 50 MHz | Value | Source |
|---|---|---|
| TDI and TLD valid after a rising TCK edge | at most 8 ns | constraint of the flow |
| TDI and TLD held after a rising TCK edge | at least 2 ns | constraint of the flow |
| TDO valid after a rising TCK edge | at most 12 ns | constraint of the flow |
| worst setup slack | 5.67 ns (slow corner) | flow bench, sign-off run |
| worst hold slack | 0.243 ns (fast corner) | flow bench, sign-off run |
| routing DRC, antenna and unrouted-net violations | 0 | flow bench, sign-off run |

The self-checking testbench (bench/logic_tb.sv) drives the register around the real-number model and made 79 checks with no failure: every selection, PD and KICK and their release, TDO, a word loaded one clock early and one late, EN, and outputs held while a word shifts. The reset test found no unknown output after TRST_N, on the RTL and on the gate netlist (sign-off run, logic bench).

EN and TRST_N reach the analog controls within 10 ns at both corners. The analog blocks take microseconds to respond, so these paths have no hold requirement.

## Operation

### Start-up

The loop has a second stable state at zero current, so a start-up branch watches it. A sense device compares a 1/16 copy of the unit PMOS current with a weak chain of long NMOS devices (about 0.1 uA). While the loop is off, injectors pull the core's PMOS gate line and the wide branch's cascode line down until the loop conducts. A supply detect trips between about 1.3 and 1.5 V, and together with the running loop it starts a timer of 6 to 11 us that keeps both filter resistors shorted. The filtered gates then follow their references while these slew, and when the timer runs out the filter settles the last millivolts with its 7 to 10 us time constant. After the timer the detect and the timer's charge path are switched off. The sense stays on, so a supply dip or glitch that stops the loop rearms the injectors and the bypass.

| Start-up, from the supply crossing 1.62 V on a 1 us ramp | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| IP1 at half its current | 12.6 us | 16.4 us | 11.5 us | model parameters, extracted core and bank |
| IN1 at half its current, after IP1 | 2.1 us | 2.8 us | 1.1 us | model parameters, extracted core and bank |
| end of the filter bypass | 18.7 us | 24.0 us | 15.8 us | model parameters, extracted core and bank |
| IP1 within 1 % of its final value | 15.8 us | | | curves |
| output error 50 us after the crossing, 1 us and 100 us ramps | | 0.039 % (worst) | | sign-off run, startup bench |

With its lines loaded by the bank and sink, the core first rises to a VGN of about 0.65 V and conducts fully some 5 us later (tt, a scratch copy of the start-up curve's deck with the core's nets saved). The core and cascode bias alone, without the bank and sink, reach half their current 5.2 us after the crossing (the first version of the model bench, tt).

### Enable, power-down and retrigger

EN low, PD set or KICK set discharges the timer, so every later start gets the whole bypass. EN low and PD turn every branch off, pull the filtered gates to their rails through the bypass switches and take ITEST to high impedance. KICK collapses only the core loop and leaves the start-up armed, so clearing it exercises the same start as power-up. After EN rises, PD is cleared or KICK is released, IP1 reaches half its current within 1.4 to 2.2 us and the bypass lasts 6 to 11 us (model parameters, extracted core and bank).

| Operation | Limit | Worst | Source |
|---|---|---|---|
| output error 50 us after EN rises | at most 1 % | 0.012 % (slow_cold) | sign-off run, enable bench |
| output error 50 us after EN returns from 1 us low | at most 1 % | 0.0016 % (slow_cold) | sign-off run, enable bench |
| supply current with PD set | at most 2 uA | 0.35 uA (fast_hot) | sign-off run, pdkick bench |
| each output and ITEST with PD set | at most 0.1 uA | 0.0056 uA (fast_hot) | sign-off run, pdkick bench |
| each output and ITEST while KICK is set | at most 0.1 uA | 0.0056 uA (fast_hot, also at 1.62 V) | sign-off run, pdkick bench |
| output error 50 us after PD is cleared or KICK released | at most 1 % | 0.013 % (slow_cold) | sign-off run, pdkick bench |

### Test mode

Each side of the block has a replica output device on the shared filtered gate, with a reference and cascode lines of its own. The replica always conducts, into a local dump that sits near the pin voltage, and the selected one is switched to ITEST instead, which the tester holds near 0.7 V. A selection change therefore moves no output gate or cascode line. Note that ITEST reads the replica beside the selected output, not the output device itself, so a fault in one output device or its cascode does not show on ITEST. Mismatch between a replica and its output is part of the tracking figure below.

| Test mode | Limit | Worst | Source |
|---|---|---|---|
| ITEST against the selected output | within 2 % | 0.11 % (slow_cold) | sign-off run, testmux bench |
| ITEST against IP1 and IN1, every one of 30 mismatch samples | within 2 % | 0.80 % (tt) | sign-off run, testtrack bench |
| change of any functional output when the selection changes | at most 0.2 % | 0.051 % (slow_cold) | sign-off run, testmux bench |

## Electrical characteristics

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| output current | 19.4 to 20.6 uA at tt, 10 to 40 uA at every corner | 19.96 uA | 14.08 uA | 29.66 uA | sign-off run, main bench |
| spread of the six outputs | at most 0.5 % | 0.020 % | 0.138 % | 0.105 % | sign-off run, main bench |
| change across 1.62 to 1.98 V | at most 3 % (stretch 1 %) | 0.35 % | 0.41 % | 0.59 % | sign-off run, supply bench |
| supply current, less the delivered outputs | at most 100 uA at tt | 92.7 uA | 65.4 uA | 137.9 uA | sign-off run, main bench |
| start-up devices, after the start | at most 1 uA | 0.142 uA | 0.111 uA | 0.152 uA | sign-off run, main bench |
| gm Rs of the unit PMOS, change from tt, worst over -20, 27 and 110 C | within 10 % | -0.53 % | -0.71 % | -1.47 % | sign-off run, gmrs bench |
| core loop gain | at most -2 dB | -5.28 dB | -5.48 dB | -5.11 dB | sign-off run, stability bench |
| output noise, 10 kHz to 10 MHz | at most 12 nA (stretch 8 nA) | 5.46 nA | 4.62 nA | 6.70 nA | sign-off run, noise bench |
| sigma of any output pair, 30 samples | at most 1 % | 0.58 % | 0.70 % | | sign-off run, mismatch bench |

The output current follows the constant-gm law, so it moves with mobility and with the sheet resistance of res_high_po from corner to corner. Its spread (14.1 to 29.7 uA) is the untrimmed one, and a resistor trim for absolute current is planned.

Both stretch rows are met: the supply sensitivity reaches 0.59 % against 1 %, and the noise 6.70 nA against 8 nA.

## Noise

The noise rows are integrated from 10 kHz to 10 MHz by .noise of the whole circuit at its live operating point (sign-off run, noise bench). The sunk outputs are the noisier ones:

| Output | tt | slow_cold | fast_hot |
|---|---|---|---|
| IP1 to IP4 | 4.25 nA | 3.60 nA | 5.25 nA |
| IN1, IN2 | 5.46 nA | 4.62 nA | 6.70 nA |

At tt the share table of `make noise-shares` (schematic, 4.27 nA on IP1 and 5.47 nA on IN1) gives these main contributors:

| Contributor | Share of IP1 | Share of IN1 |
|---|---|---|
| output device (bank xo1, sink xo1) | 71.8 % | 34.0 % |
| sink degeneration resistor of IN1 (xor1) | | 43.6 % |
| core NMOS pair (xn1, xn2), mostly flicker | 14.5 % | 9.3 % |
| bank feed NMOS (xnf), mostly flicker | 2.0 % | 1.2 % |
| core PMOS (xpu, xpw) | 2.7 % | 2.6 % |
| bank filter resistors, all ten | 4.9 % | |

Note that the kit's res_high_po model has no flicker term: every resistor row of the share table has a 1/f part of exactly zero. The degeneration resistors give 44 % of IN1's noise, so the sunk outputs' figures are optimistic by whatever flicker these resistors have on silicon. For the sourced outputs every res_high_po together gives about 8 % of the noise power (the ten filter strips 4.9 %, the core's degeneration and Rs strips 3.1 %), so their figures are affected much less.

ngspice's devices are silent in a transient, so no bench shows this noise in the time domain.

## Real-number model

model/giabo_model.sv is a real-number SystemVerilog model of the whole block around the RTL of giabo_ctrl. It gives each output and ITEST in uA against supply, temperature, EN and the test register, with the start-up delay and each output's integrated noise. The process corner enters through its parameters:

- each output is the core's branch current times its mirror ratio, each moving linearly with supply about 1.8 V, and the core current also with temperature,
- ITEST is the selected output times its replica ratio,
- after a start the outputs stay off for the loop's delay, sit at the core's error while the bypass is on, and then settle with the filter's time constant,
- the noise of each output is the block's own .noise plus the core's VGN noise through the block's transfer.

The model bench (scripts/model_bench.py) fits every parameter at the corner from block runs of the extracted netlists: giabo_core with giabo_cbias at 1.70, 1.80 and 1.90 V and 15 C away from the corner for the current and its slopes, one start of the core and cascode bias loaded by the bank, sink and test mux, from zero supply and after an EN pulse, for the delays, and giabo_bank, giabo_sink and giabo_tmux driven from the core's lines for the ratios, the replicas, the filter corner and their own noise. It then compares the model with the whole extracted circuit at 1.62 and 1.98 V, which no fit uses, through every test setting (each SEL, PD and its release, KICK and its release, EN low). The error is taken against the model's functional current of that output.

| Model | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| worst output or ITEST error against the transistors | within 3 % | 0.059 % | 0.122 % | 0.160 % | sign-off run, model bench |
| core branch current at 1.8 V | | 10.05 uA | 7.12 uA | 14.87 uA | model parameters, extracted core |
| core current change per volt | | 0.66 % | 0.74 % | 1.01 % | model parameters, extracted core |
| core current change per kelvin | | 0.21 % | 0.33 % | 0.11 % | model parameters, extracted core |
| filter time constant, sourced and sunk | | 8.9, 8.6 us | 9.9, 10.3 us | 7.9, 7.1 us | model parameters, extracted bank |
| noise of IP1 and IN1 | | 4.21, 5.31 nA | 3.57, 4.44 nA | 5.20, 6.62 nA | model, from block .noise runs |

The model's noise is an estimate from .noise runs of the blocks. It leaves out the noise of the cascode lines vcn, vcp and vcs and reads 1 to 4 % below the noise bench on the whole extracted circuit. Below 1.62 V the model holds every output at zero, while the circuit conducts from about 0.9 V on a slow ramp. The model's mirror ratios do not move with temperature.

## Layout

giabo_core (40641 um2) and giabo_bank (41896 um2) are drawn by layout/giabo_layout.py and pass DRC and LVS in their block sign-off runs. The bank's outputs, replica and reference diode are unit fingers in one row about a common centroid with end dummies, and the filter and Rs strips are evenly spaced with a dummy strip at each side. The core's NMOS pair is ABBA with end dummies, and the wide PMOS sits in its own n-well between the two halves of the unit PMOS. The block sign-off row of giabo_bank holds each output and the replica within 0.103 % of twice the feed current (fast_hot, extracted).

![giabo_core](layout_giabo_core.png)

![giabo_bank](layout_giabo_bank.png)

## Curves

The curves are drawn by scripts/plots.py from the runs of `make plots`, which simulates the whole circuit with the core and bank extracted, as the sign-off run does. Each supply and temperature point is a start from zero supply, and the supply and temperature curves show the least and the greatest of the six outputs. At tt each output moves by about 0.35 % from 1.62 to 1.98 V, and at 1.8 V the current rises from 17.4 uA at -20 C to 22.6 uA at 110 C. The noise density of IP1 is 18.5 pA/sqrt(Hz) at 10 kHz, where the core's NMOS flicker dominates, and 1.2 pA/sqrt(Hz) at 1 MHz.

![Output current against supply](plot_supply.png)

![Output current against temperature](plot_temperature.png)

![Start-up from 0 V](plot_startup.png)

![Output noise density](plot_noise.png)

## Known limits

- ITEST reads the replica beside the selected output on the shared filtered gate, not the output device itself.
- The output current is untrimmed and spans 14.1 to 29.7 uA over the corners.
- res_high_po has no flicker term in the kit's model, so the sunk outputs' noise is optimistic (see "Noise").
- The model holds the outputs at zero below 1.62 V and leaves the cascode lines' noise out.
- The logic's slack was taken with the flow's typical extraction at both Liberty corners.
