PDK_ROOT ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC  := $(KIT)/libs.tech/xschem/xschemrc
LEAVES    := gause_chopper gause_ladder gause_follower gause_bias gause_refmux
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAIN_RUN := build/signoff/gause.sim.chain/spec/chain/tt

export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all netlist synth stimulus test signoff check demo codes mismatch clean

all: netlist synth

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

# STIMULUS: the logic-pin sources of every bench, committed in benches/pins/
stimulus:
	tclsh benches/stimulus.tcl

# TESTS
test:
	tclsh tests/run.tcl

signoff: netlist synth
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# CODE TABLE: operating point of ladder and chopper at tt
codes: netlist
	signoff sim signoff/gause.toml ladder --corner tt
	tclsh scripts/code_table.tcl build/signoff/gause.sim.ladder/spec/ladder/tt/run.log

# MISMATCH: the ladder bench over 30 fixed-seed samples at tt, and each code's 3-sigma ratio error
LADDER_MC := build/runs/ladder_mc
mismatch: netlist
	signoff sim signoff/gause.toml ladder --corner tt --samples 30 --out $(LADDER_MC)
	tclsh scripts/ratio_sigma.tcl $(LADDER_MC)/spec/ladder/tt_sample_*/run.log

# DEMO: chain bench at tt, results table and plot
demo: netlist synth
	signoff sim signoff/gause.toml chain --corner tt --samples 0
	tclsh scripts/demo.tcl $(CHAIN_RUN)/chain_normal.raw $(CHAIN_RUN)/chain_loopback.raw build/chain_tt.png

clean:
	rm -rf build spec
