# giabo_ctrl: synthesis and SPICE netlist

CTRL_BUILD := build/ctrl
CTRL_PORTS := TCK TDI TLD TRST_N EN TRIM_IN TDO off off_b kick kick_b tsel tr_b tc_b

.PHONY: ctrl ctrl-test

ctrl: $(CTRL_BUILD)/giabo_ctrl.spice

# read_slang does not keep the RTL port order, so we give the subckt order here.
$(CTRL_BUILD)/giabo_ctrl.spice: $(CTRL_BUILD)/giabo_ctrl.json scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py --ports "$(CTRL_PORTS)" $< $@

$(CTRL_BUILD)/giabo_ctrl.json $(CTRL_BUILD)/giabo_ctrl.v &: rtl/giabo_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl

ctrl-test: ctrl
	bash tests/ctrl/run_ctrl_shift.sh
