# Synthesis of giabo_ctrl to sky130_fd_sc_hd
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "synth_ctrl: PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} {
    error "synth_ctrl: cannot read $liberty"
}
set out_dir build/ctrl
file mkdir $out_dir

# Read and elaborate
read_liberty -lib $liberty
read_slang rtl/giabo_ctrl.sv
hierarchy -check -top giabo_ctrl
synth -flatten -top giabo_ctrl

# No latches
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# Map to the cell library
dfflibmap -liberty $liberty
abc -liberty $liberty
opt -purge

# One clock buffer, so that every flop sees a sharp, common edge although the tester
# drives TCK through its source impedance. The liberty boxes carry no clkbuf_sink mark.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A giabo_ctrl

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -noinit -mapped

# Every cell must come from the kit
select -assert-none t:\$*
select -assert-none t:* t:sky130_fd_sc_hd__* %d

# Report and write
tee -o $out_dir/giabo_ctrl.stat.txt stat -liberty $liberty
select giabo_ctrl
write_verilog -noattr -selected $out_dir/giabo_ctrl.v
write_json -selected $out_dir/giabo_ctrl.json
