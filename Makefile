PDK_ROOT ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC  := $(KIT)/libs.tech/xschem/xschemrc
LEAVES    := gause_chopper gause_ladder gause_follower gause_bias gause_refmux
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAIN_RUN := build/signoff/gause.sim.chain/spec/chain/tt

export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all packages netlist synth layout layout_png stimulus test signoff check demo codes mismatch crossings logic flow plots clean model-long noise branches

all: netlist synth layout

# DEBIAN PACKAGES that the machine image lacks (gnuplot, tcllib), as .ci/run installs them
packages:
	scripts/packages.sh

# NETLISTS
netlist: $(LEAVES:%=build/netlist/%.spice)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# LOGIC
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell

synth: build/netlist/gause_ctrl.spice

build/synth/gause_ctrl.v: rtl/gause_ctrl.sv synth/gause_ctrl.ys
	@mkdir -p build/synth
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/sg13g2_stdcell_typ.lib
	yosys -q -l build/synth/yosys.log synth/gause_ctrl.ys

build/netlist/gause_ctrl.spice: build/synth/gause_ctrl.v synth/gause_ctrl_spice.tcl
	@mkdir -p build/netlist
	tclsh synth/gause_ctrl_spice.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# LAYOUT: Magic batch scripts, GDS into build/gds
MAGICRC       := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LADDER_LAYOUT := layout/gause_ladder.tcl layout/ladder_draw.tcl layout/ladder_plan.tcl layout/ladder_implants.py

layout: build/gds/gause_ladder.gds build/gds/gause_follower.gds build/gds/gause_refmux.gds build/gds/gause_bias.gds build/gds/gause_chopper.gds

# Magic exits 0 when a batch script fails, so each script deletes its GDS first and the rule
# checks that it was written
build/gds/gause_ladder.gds: $(LADDER_LAYOUT) | build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gause_ladder.tcl </dev/null > build/gds/gause_ladder.log 2>&1 || { tail -20 build/gds/gause_ladder.log; exit 1; }
	@test -f $@ || { tail -20 build/gds/gause_ladder.log; echo "magic wrote no $@"; exit 1; }
	@grep -E '^(foot_wire|rhigh_units|block):' build/gds/gause_ladder.log

# The other blocks, each from its own script
build/gds/%.gds: layout/%.tcl | build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -f $@ || { tail -20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }
	@grep -E '^(implants|block):' build/gds/$*.log

build/gds/gause_follower.gds build/gds/gause_bias.gds: layout/draw.tcl layout/rows.tcl
build/gds/gause_refmux.gds: layout/draw.tcl
build/gds/gause_chopper.gds: layout/ladder_implants.py

build/gds:
	mkdir -p build/gds

# Layout pictures for the datasheet, committed in doc/
layout_png: layout
	python3 scripts/layout_png.py build/gds/gause_ladder.gds doc/gause_ladder.png 300 1000
	python3 scripts/layout_png.py build/gds/gause_follower.gds doc/gause_follower.png 400 640
	python3 scripts/layout_png.py build/gds/gause_refmux.gds doc/gause_refmux.png 900 320
	python3 scripts/layout_png.py build/gds/gause_bias.gds doc/gause_bias.png 700 300
	python3 scripts/layout_png.py build/gds/gause_chopper.gds doc/gause_chopper.png 300 570

# STIMULUS: the logic-pin sources of every bench, committed in benches/pins/
stimulus:
	tclsh benches/stimulus.tcl

# TESTS
test: packages
	tclsh tests/run.tcl

# Every configuration runs even after one fails, so a failure shows every verdict
signoff: netlist synth layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# CODE TABLE: operating point of ladder and chopper at tt
codes: netlist synth layout
	signoff sim signoff/gause.toml ladder --corner tt
	tclsh scripts/code_table.tcl build/signoff/gause.sim.ladder/spec/ladder/tt/run.log

# MISMATCH: the ladder bench over 30 fixed-seed samples at tt, and each code's 3-sigma ratio error
LADDER_MC := build/runs/ladder_mc
mismatch: netlist synth layout
	signoff sim signoff/gause.toml ladder --corner tt --samples 30 --out $(LADDER_MC)
	tclsh scripts/ratio_sigma.tcl $(LADDER_MC)/spec/ladder/tt_sample_*/run.log

# LOGIC: the sequencer's self-checking bench and reset test, and the stock OpenROAD flow
logic: synth
	scripts/logic.sh build/logic

flow:
	scripts/flow.sh build/flow

# MODEL: long records on the Verilog-A model, with the parameters of a model bench run at tt
MODEL_RUN := build/model/spec/model/tt
model-long: netlist synth layout
	signoff sim signoff/gause.toml model --corner tt --samples 0 -j 1 --out build/model
	tclsh scripts/model_long.tcl $(MODEL_RUN) doc/model_long.md

# PLOTS for the datasheet, from the records of a sign-off run
PLOT_RUN ?= build/signoff/gause/spec
plots: packages
	tclsh scripts/plots.tcl $(PLOT_RUN) doc

# DEMO: chain bench at tt, results table and plot
demo: packages netlist synth layout
	signoff sim signoff/gause.toml chain --corner tt --samples 0
	tclsh scripts/demo.tcl $(CHAIN_RUN)/chain_normal.raw $(CHAIN_RUN)/chain_loopback.raw build/chain_tt.png

# CROSSINGS: each block's shortest bench once at every crossing, outside CI (make -j4 crossings)
CROSS_CORNERS := ss_hot ff_cold ff_hot_low_vdd ss_res_bcs ff_res_wcs
CROSS_BENCHES := ladder follower_stability stability amplitude settling startup loopback chopper_levels bias_wake refmux_loopback
CROSS_LOGS    := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(b).$(c).log))

crossings: netlist synth layout
	rm -rf build/crossings
	$(MAKE) $(CROSS_LOGS)
	tclsh scripts/crossings.tcl $(CROSS_LOGS) > doc/crossings.md

# A failed run is recorded with its exit status and fails the script above, after every run
build/crossings/%.log:
	@mkdir -p build/crossings
	-signoff sim crossings/gause.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out build/crossings/$* > $@ 2>&1; echo "exit status $$?" >> $@

# NOISE: .noise of the enabled chip at tt and slow_cold, outside CI
NOISE_CORNERS := tt slow_cold
noise: netlist synth layout
	for corner in $(NOISE_CORNERS); do \
	  signoff sim estimates/gause.toml noise --corner $$corner --samples 0 -j 1 --out build/noise/$$corner || exit 1; done
	tclsh scripts/noise.tcl $(foreach c,$(NOISE_CORNERS),build/noise/$(c)/spec/noise/$(c)/run.log) > build/noise/noise.md
	mv build/noise/noise.md doc/noise.md

# SUPPLY BRANCHES: the supply by branch and the VDDL current in loopback, at tt on the schematic,
# which keeps the device names that the extracted blocks lose; outside CI
branches: netlist synth layout
	signoff sim estimates/gause.toml supply_branches --corner tt --schematic --samples 0 -j 1 --out build/branches/supply
	signoff sim estimates/gause.toml logic_supply --corner tt --schematic --samples 0 -j 1 --out build/branches/logic

clean:
	rm -rf build spec
