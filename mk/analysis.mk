# Analysis runs made by hand and recorded in the notes, outside CI

CROSSINGS := ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,ss_hot,ff_cold
CROSSING_BENCHES := main startup enable testmux pdkick supply gmrs
OPPOINT_CELLS := $(foreach cell,core cbias bank sink,cells/giabo_$(cell).spice)
ANALYSIS_JOBS := 2
ANALYSIS_OUT ?= build/signoff
PLOT_SUPPLIES := 1.62,1.68,1.74,1.8,1.86,1.92,1.98
PLOT_TEMPERATURES := -20,-10,0,10,20,30,40,50,60,70,80,90,100,110
PLOT_CORNERS := tt,slow_cold,fast_hot
PLOT_JOBS := 4
PLOT_RIPPLE_RUN = signoff sim sim/plots.toml supply --corner $(PLOT_CORNERS) -j $(PLOT_JOBS) \
	--out $(ANALYSIS_OUT)/plots/ripple

.PHONY: oppoints crossings noise-shares plots plot-ripple trim-mismatch

bench/oppoints.sp: scripts/oppoints.py $(OPPOINT_CELLS)
	python3 scripts/oppoints.py deck $@

# VDS - VDSAT of every analog MOSFET after start-up, smallest margin first
oppoints: ctrl bench/oppoints.sp
	signoff sim sim/crossings.toml oppoints --schematic --corner tt,slow_cold,fast_hot,$(CROSSINGS) \
		-j $(ANALYSIS_JOBS) --out $(ANALYSIS_OUT)/oppoints
	python3 scripts/oppoints.py report $(ANALYSIS_OUT)/oppoints > $(ANALYSIS_OUT)/oppoints/margins.txt
	cat $(ANALYSIS_OUT)/oppoints/margins.txt

# --corner puts every row at the crossings, tt-only ones too. The lines of main_typical,
# supply_current and gm_rs_reference are information there, and signoff exits 1 whenever
# one of them misses, so the other rows' lines decide the run.
crossings: ctrl
	signoff sim sim/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		-j $(ANALYSIS_JOBS) --out $(ANALYSIS_OUT)/crossings

# the trim search on 30 mismatch samples at tt, about ten minutes of one core a sample
trim-mismatch: ctrl layout
	signoff sim sim/trim_mismatch.toml trim --corner tt -j $(PLOT_JOBS) --out $(ANALYSIS_OUT)/trim_mismatch

# every instance's share of each output's noise, from the schematic, which keeps the device names
noise-shares: ctrl
	signoff sim sim/schematic.toml noise_shares --schematic --corner tt --out $(ANALYSIS_OUT)/noise_shares
	python3 scripts/noise_shares.py $(ANALYSIS_OUT)/noise_shares/spec/noise_shares/tt > $(ANALYSIS_OUT)/noise_shares/shares.md
	cat $(ANALYSIS_OUT)/noise_shares/shares.md

# datasheet curves in doc/, from the whole circuit with the core and bank extracted
# Away from tt, main_typical and supply_current miss, and supply_rejection may miss at any corner.
# signoff then exits 1 although its runs wrote every figure and curve, so its status is ignored
# here. scripts/plots.py fails on any corner, point or waveform that a run did not write.
plots: ctrl layout
	-signoff sim sim/plots.toml main --corner $(PLOT_CORNERS) --at vdd=$(PLOT_SUPPLIES) \
		-j $(PLOT_JOBS) --out $(ANALYSIS_OUT)/plots/supply
	-signoff sim sim/plots.toml main --corner tt --at temp=$(PLOT_TEMPERATURES) --at vdd=1.8 \
		-j $(PLOT_JOBS) --out $(ANALYSIS_OUT)/plots/temperature
	-signoff sim sim/plots.toml wave_startup wave_noise --corner tt -j $(PLOT_JOBS) --out $(ANALYSIS_OUT)/plots/waves
	-$(PLOT_RIPPLE_RUN)
	python3 scripts/plots.py $(ANALYSIS_OUT)/plots doc --vdd=$(PLOT_SUPPLIES) --temp=$(PLOT_TEMPERATURES) --temp-vdd=1.8

# the supply-rejection curve alone, from its own run of the supply bench
plot-ripple: ctrl layout
	-$(PLOT_RIPPLE_RUN)
	python3 scripts/plots.py $(ANALYSIS_OUT)/plots doc --ripple-only
