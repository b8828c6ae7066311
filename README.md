# Giabo

Giabo is a low-noise, constant-gm bias generator for the PLLs and clock buffers of an accelerator die, designed at transistor level on SKY130 (sky130A). A self-biased beta-multiplier core sets a current whose transconductance tracks 1/Rs. A cascoded PMOS bank behind an RC filter sources four 20 uA outputs, and a filtered, cascoded NMOS mirror sinks two more. Rs is a tap array, so each die is trimmed to 20 uA: a production tester searches the code through the serial port, and the die keeps it through the static input TRIM_IN from its fuses. The 13-bit serial register also steers a 1:1 replica of the sourced or of the sunk outputs to one test pin, powers the block down for a quiescent-current test, or holds the core at zero current to retrigger start-up.

```
   EN TCK TDI TLD TRST_N TRIM_IN[6:0] --> giabo_ctrl (SystemVerilog, sky130_fd_sc_hd) --> TDO
                                 | off, kick, tsel0..5, tap rows tr_b0..9 and columns tc_b0..7
        +------------------------+--------------------------+
        v                        v                          v
   giabo_core --vgn, vgp--> giabo_cbias --vcp, vcn--> giabo_bank --> IP1..IP4
   beta multiplier, Rs taps,                         PMOS bank, RC filter, bypass,
   start-up, supply detect,      fast                replica on vpf --rp--+
   bypass timer  -------------------------------+                         |
                                                v                         v
                              vpr (unfiltered) giabo_sink --> IN1, IN2   giabo_tmux --> ITEST
                                               NMOS pair, RC filter,      steers each replica
                                               replica on vnf --rn------> to ITEST or a dump
```

Operation, the pins, the test register and its timing are described in the Giabo datasheet, which gives every figure with the run that made it.

## Results

The resistor trim and the start-up's repair are built. A clean-clone run of `.ci/run` of the present revision here (empty HOME, 8 cores) took 80 minutes: the unit tests and both block configurations passed (SIGNOFF PASS), and the whole circuit ended SIGNOFF OPEN with every row met except dip_recovery at slow_cold, which signoff/pending lists, and with its four planted faults caught (Design notes, "Most of a whole-circuit run went to the default solver and to full words"). The tables below are still those of the revision before the trim. That run's figures are in the same note, and the trim's own figures, from the runs named with them, are in the datasheet's "Trim" section and in "Corners, crossings and operating points".

giabo_core and giabo_bank are drawn, and every figure below comes from the whole circuit with those two blocks simulated from their extracted layouts (devices and wiring capacitance) and the cascode bias, sink, test mux and logic from their schematics with estimated wire loads. The judged outputs are those of the product top giabo. The run is `signoff run` on the three configurations of the revision that adds the output-coupling and supply-rejection rows, which ended SIGNOFF PASS on all three in 27.1 minutes on 8 cores, and `.ci/run` on a clean clone of the same revision with an empty HOME, which ended SIGNOFF PASS with the same figures. The logic rows come from Icarus and the flow rows from OpenROAD in the same run. signoff's table calls every row of this configuration "met on the schematic"; its closing note names the blocks that were simulated from schematics (giabo_ctrl, giabo_cbias, giabo_sink, giabo_tmux). Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C) and fast_hot (ff, 1.98 V, 110 C, low R and C). The worst value over the row's corners is given, and where it occurred.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output current, typical | 19.4 to 20.6 uA | 19.96 uA | tt |
| Output current, every corner | 10 to 40 uA | 14.08 to 29.69 uA | slow_cold, fast_hot |
| Supply current less delivered outputs | at most 100 uA | 92.8 uA | tt |
| Start-up devices' current, live | at most 1 uA | 0.152 uA | fast_hot |
| gm Rs change from typical | within 10 % | -1.47 % | fast_hot, 110 C |
| Supply sensitivity, 1.62 to 1.98 V | at most 3 % (stretch 1 %) | 0.68 %, stretch met | fast_hot |
| Start-up error 50 us after 1.62 V, 1 us and 100 us ramps | at most 1 % | 0.150 % | slow_cold, 1 us |
| Start-up error 50 us after EN | at most 1 % | 0.058 % | slow_cold |
| Core loop gain | at most -2 dB | -5.11 dB | fast_hot |
| Output noise, 10 kHz to 10 MHz | at most 12 nA (stretch 8 nA) | 6.65 nA, stretch met | fast_hot |
| Test pin against selected output | within 2 % | 0.26 % | slow_cold |
| Output change on a selection change | at most 0.2 % | 0.026 % | slow_cold |
| Sigma of any output pair, 30 samples | at most 1 % | 0.43 % (IN1 to IN2) | tt |
| Model against extracted transistors, each output and ITEST | within 3 % | 0.268 % | slow_cold |
| Failed checks of the logic testbench | none | 0 of 79 | RTL in Icarus |
| Unknown outputs after reset | none | 0 | RTL and gate netlist in Icarus |
| Setup slack of the routed logic, 5 % derate | at least 0 | 5.67 ns | slow Liberty corner |
| Hold slack of the routed logic, 5 % derate | at least 0 | 0.243 ns | fast Liberty corner |
| Routing, DRC and antenna violations of the routed logic | none | 0 | |

Both stretch rows are met, so no row is printed as missed.

Our own rows are in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Charge a 0.5 V, 1 ns step on IP1's or IN1's pin moves into any other output | at most 1 fC | 0.302 fC (IN2) | fast_hot |
| Each output's current per volt of supply ripple, 1 kHz to 1 MHz | at most 0.4 uA/V | 0.378 uA/V (IP1 to IP4) | fast_hot |
| Spread of the six outputs | at most 0.5 % | 0.125 % | fast_hot |
| Spread of the six outputs, ff, 110 C, 1.62 V | at most 0.5 % | 0.172 % | fast_hot at 1.62 V |
| Error 50 us after EN returns from 1 us low | at most 1 % | 0.0018 % | slow_cold |
| Supply current with PD set | at most 2 uA | 0.35 uA | fast_hot |
| Outputs and test pin with PD set | at most 0.1 uA | 0.0057 uA | fast_hot |
| Error 50 us after PD is cleared | at most 1 % | 0.027 % | slow_cold |
| Outputs and test pin while KICK is set | at most 0.1 uA | 0.0056 uA | fast_hot, also at 1.62 V |
| Error 50 us after KICK is released | at most 1 % | 0.026 % | slow_cold |
| Test pin against IP1 and IN1, every one of 30 mismatch samples | within 2 % | 1.03 % | tt |
| Start-up error after a 1 us ramp, every one of 30 mismatch samples | at most 1 % | 0.29 % | slow_cold |
| Sigma of any output pair, 30 samples, slow_cold and fast_hot | at most 1 % | 0.49 % (IP2 to IN1) | slow_cold |

Each drawn block has a configuration of its own, run in the same CI sequence, with zero DRC errors and an LVS match:

| Block | Row | Limit | Worst | Area |
|---|---|---|---|---|
| giabo_core | Current of both loop branches | 12 to 36 uA | 14.23 to 29.78 uA (slow_cold, fast_hot), before the trim | 40641 um2 before the trim, 72516 um2 with it |
| giabo_bank | Each output and the replica against twice the feed | within 1 % | 0.207 % (fast_hot) | 44692 um2 |

Five planted faults run in the same sequence, each a patch that signoff applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| bypass_phase | the bank's filter bypass switches drawn on the wrong phase of FAST | startup_ramp (giabo.toml) |
| cascode_line | the sink's cascode port tied to vcp instead of vcs at the top level | main_typical (giabo.toml), IN1 and IN2 read 17.2 uA at tt |
| logic_load_every_clock | the control register loaded on every TCK edge instead of on TLD | logic_failures (giabo.toml) |
| trim_rows_reversed | the core's ten tap row lines joined to the logic in reverse order at the top level | trim_reach_up (giabo.toml), on the trimstep bench |
| layout_dummy_touch | a dummy Rs strip drawn touching an active strip | lvs (giabo_core.toml) |

The corners, the five crossings of the specification's ranges and the headroom of every mirror are in "Corners, crossings and operating points". What is not met or not built yet is listed in signoff/pending, which CI prints.

## Building and testing

`.ci/run` is what CI runs on every landing. It installs make, Python 3 and Icarus Verilog from Debian where they are missing, checks that ngspice 45, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD and signoff are on PATH, installs the klayout Python module from PyPI where it is missing, and checks `$FLOW_HOME` and `$PDK_ROOT`. It then runs `make clean` and `make test`, which

1. synthesises the control logic (`make ctrl`) and checks its gate netlist at transistor level in ngspice,
2. draws giabo_core and giabo_bank (`make layout`),
3. runs the unit tests of the project's own measurements (`python3 -m unittest`),
4. prints signoff/pending, the list of open items (at this revision the dip-recovery row at slow_cold),
5. runs `signoff run` on signoff/giabo_core.toml, signoff/giabo_bank.toml and signoff/giabo.toml.

Before the trim, the whole sequence took 29.5 minutes on 8 cores in a clean clone with an empty HOME, of which the whole circuit's rows took 24.2 minutes and its three planted faults 4.6. With the trim's logic it took 80 minutes here in a clean clone, of which the whole circuit's rows took 60 minutes and its four planted faults 4, so it fits CI's limit of 120 minutes but not its aim of 30 (see "Results"). Most of it goes to the benches that drive the logic's gate netlist (the test mux, the trim search, the test-pin tracking over 30 samples and the model bench), since each TCK edge takes tens of short time steps through its 1556 transistors. The mismatch, supply, noise and stability benches, in which no logic acts, run the top with the logic's outputs held (Design notes, "The still logic set the length of most runs"), the whole-circuit transients factor with KLU, and the test-pin tracking, power-down and model benches load only the bits that change (Design notes, "Most of a whole-circuit run went to the default solver and to full words"). JOBS sets the number of cores that signoff uses (`make test JOBS=4`), by default all of them. Only a run whose last line is SIGNOFF PASS is signed off.

signoff is the sign-off command of the design machines, installed under /opt/signoff with `signoff` on PATH (version 1.6c here). The project uses it as installed and does not ship it, and no package registry serves it. `$PDK_ROOT` must hold sky130A with its libs.tech (ngspice models) and libs.ref (sky130_fd_sc_hd cells, Liberty and Verilog models). `$FLOW_HOME` must hold OpenROAD-flow-scripts, whose stock Makefile the flow bench calls.

A run's figures are in build/signoff/NAME/spec/table.md and values.csv, and each bench's decks and logs are under build/signoff/NAME/spec/BENCH/CORNER/. `signoff run signoff/giabo.toml -v` prints the passed items too.

Run one bench at one corner while designing:

    make sim BENCH=main CORNER=tt

`make ctrl` synthesises the control logic to build/ctrl/giabo_ctrl.spice, which every whole-circuit bench simulates with the kit's transistor-level cells. `make layout` draws giabo_core and giabo_bank into build/layout/ (device cells from the kit's Magic generators, placed, matched and wired by layout/giabo_layout.py), and `make layout-png` redraws their pictures in doc/. `make signoff` runs the three sign-off configurations alone. signoff/giabo_core.toml and signoff/giabo_bank.toml check each drawn block (DRC, LVS, extraction and one row on the block), and signoff/giabo.toml simulates the whole circuit with those two blocks extracted, and runs the model, logic and flow benches and the planted faults.

The model bench (scripts/model_bench.py) fits the real-number model from block runs at each corner and compares it with the whole circuit. The logic bench (scripts/logic_bench.py) runs the self-checking testbench bench/logic_tb.sv and the reset test bench/reset_tb.sv in Icarus. The flow bench (scripts/flow_ctrl.sh) runs giabo_ctrl through the stock OpenROAD flow with flow/config.mk and flow/constraint.sdc into build/flow/ and times it at the slow and fast Liberty corners.

Several runs are made by hand and recorded in "Corners, crossings and operating points", outside CI: `make oppoints` prints VDS - VDSAT of every MOSFET of the core, cascode bias, bank and sink after start-up at the three corners and five crossings of the specification's ranges; `make crossings` runs the main, start-up, enable, power-down, supply, gm-Rs and test-mux benches at those five crossings; `make noise-shares` prints every instance's share of each output's noise at tt from the schematic and writes the tables to build/signoff/noise_shares/shares.md. sim/crossings.toml also holds the untrimmed extremes sf_cold and fs_hot, where the trim search and the dip bench are run by hand, and `make trim-mismatch` runs the trim search on 30 mismatch samples at tt (about fifteen minutes of one core a sample; 24 of the 30 had finished for this revision, see the datasheet's "Trim"). `make plots` runs the whole circuit over supply, temperature, time and frequency and redraws the datasheet's curves in doc/, and `make plot-ripple` redraws only the supply-rejection curve from its own run of the supply bench. Both need matplotlib (`python3 -m pip install matplotlib`), which CI does not use.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written except the core's tap array; cells/giabo.spice wires them |
| rtl/giabo_ctrl.sv | the serial test register |
| model/giabo_model.sv | the real-number model of the whole block |
| flow/ | the OpenROAD flow's design configuration and timing constraints for giabo_ctrl |
| layout/ | the drawing script of giabo_core and giabo_bank, and the Tcl file that writes their device cells |
| scripts/ | synthesis script, the generator of the logic's SPICE netlist, the generator of the core's tap array (trim_taps.py, whose output is the marked part of cells/giabo_core.spice), the command benches (gm-Rs, model, logic, flow, trim search), the operating-point and noise-share reports and the plot script |
| bench/ | ngspice testbenches, one per row group, the harness they share, and the SystemVerilog testbenches |
| signoff/ | the locked limits, the three configurations and the open items |
| sim/ | configurations for the runs made by hand (crossings with the sf and fs extremes, schematic-only runs, the trim search under mismatch) |
| mk/ | make fragments for the logic, the layout and the runs made by hand |
| tests/ | tests of the project's own measurements and readers, a gate-level check of the register, and the planted faults |
| doc/ | datasheet, design review table, design notes, corner and crossing results, curves and layout pictures |

The two reference documents came with the specification in Chinese: "Current references in analog CMOS IC design, designed and simulated in Cadence Virtuoso IC617" and "Design of an adjustable current reference" (master's thesis, Xidian University, 2012). They are not part of this repository.
