# Ermhold sample-and-hold
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/runs

.PHONY: all func check test layout picture plots signoff blocks ron sine record seq seqwave flow clean

all: func

# Held samples of the func bench at the typical corner, on the drawn blocks and the kit-cell sequencer
func: layout seq
	@signoff sim signoff/ermhold.toml func --corner tt; status=$$?; \
	cat build/signoff/ermhold.sim.func/spec/func/tt/post.log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# The drawn core: one GDS a block under build/gds, drawn by layout/core.tcl and the block's own
# file with Magic's device generators. A Tcl error leaves no GDS, so the rule fails.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := ermhold_caps ermhold_ota1 ermhold_ota2 ermhold_switches ermhold_cmfb

layout: $(CORE:%=build/gds/%.gds) $(CORE:%=build/merged/%.spice)

build/gds/%.gds: layout/%.tcl layout/core.tcl
	@rm -rf build/layout/$* $@; mkdir -p build/layout/$*
	@cd build/layout/$* && BLOCK=$* ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $(CURDIR)/layout/core.tcl > ../$*.log 2>&1 </dev/null; \
	if [ ! -s $(CURDIR)/$@ ] || grep -q '^Error' ../$*.log; then \
	  grep -i error ../$*.log; echo "layout of $* failed: build/layout/$*.log"; rm -f $(CURDIR)/$@; exit 1; fi
	@echo "drew $@"

# The netlist that the whole-circuit benches simulate: Magic's extraction through the block's
# own configuration, with its fingers joined
build/merged/%.spice: build/gds/%.gds layout/merge.py
	@mkdir -p $(@D)
	@signoff extract signoff/$*.toml > build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	@$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# The picture of the core in the README, outside CI
picture: layout
	$(PYTHON_EXE) layout/plot.py build/gds doc/layout.png

# Datasheet plots, outside CI: the runs behind them go to build/plots
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	signoff sim signoff/ermhold.toml func noise model --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/plots/corners
	signoff sim signoff/ermhold.toml settle stab --corner tt -j 2 --out build/plots/typical
	$(MAKE) record CORNER=tt SHIFT=0.1 RUNS=build/plots/record
	$(PYTHON) -m ermhold.plots build/plots doc

# Every configuration, whole, with its CPU time; SIGNOFF OPEN passes, FAIL and ERROR stop
signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "$$name: %e s wall, %U s user, %S s system" -o build/$$name.time \
	    signoff run $$config 2>&1 | tee build/$$name.log; \
	  tail -n 1 build/$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	  cat build/$$name.time; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test layout seq signoff

# Block benches at one corner, outside CI: make blocks CORNER=ss_cold
# benches/blocks.toml gives them signoff's corner setup (process, passives, supply, temperature and
# solver settings). Its corners are the four locked ones, ff_cold and the crossings.
CORNER ?= tt
BLOCK_BENCHES := bias cmfb clkgen leak ron lag

blocks: $(BLOCK_BENCHES:%=$(RUNS)/$(CORNER)/%.log)

$(RUNS)/$(CORNER)/%.log: benches/%.sp spice/*.spice benches/blocks.toml
	@mkdir -p $(@D)
	signoff sim benches/blocks.toml $* --corner $(CORNER) --out $(RUNS)/$(CORNER)/$* > $@ 2>&1 || (cat $@; exit 1)
	@head -n 1 $@

# On-resistance of S_in and S_fb over 0.3 V to 1.35 V at ss_cold (outside CI)
ron:
	$(MAKE) $(RUNS)/ss_cold/ron.log CORNER=ss_cold

# Near-Nyquist sine through the whole circuit at an input common mode of vcm + SHIFT, outside CI:
# make sine CORNER=ss_hot SHIFT=0.1 gives the transistors' spectrum, and make record the same run
# beside the model built at that corner. Each takes about 20 minutes of CPU.
SHIFT ?= 0

sine record: layout seq
	@mkdir -p $(RUNS)/$(CORNER)
	signoff sim benches/blocks.toml $@ --corner $(CORNER) --at cmshift=$(SHIFT) \
	  --out $(RUNS)/$(CORNER)/$@_$(SHIFT) > $(RUNS)/$(CORNER)/$@_$(SHIFT).log 2>&1 \
	  || { cat $(RUNS)/$(CORNER)/$@_$(SHIFT).log; exit 1; }
	@cat $(RUNS)/$(CORNER)/$@_$(SHIFT).log

# The sequencer as kit cells for the whole-circuit runs: the flow's own synthesis step, written
# as SPICE in the kit cells' pin order with explicit vdd and vss
SEQ := build/seq
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

seq: $(SEQ)/ermhold_seq.spice $(SEQ)/verilator/ermhold_seq_cosim.so

$(SEQ)/ermhold_seq.spice: rtl/ermhold_seq.sv flow/config.mk flow/constraint.sdc flow/spice.py
	@rm -rf $(SEQ)/orfs $(SEQ)/ermhold_seq.json $@; mkdir -p $(SEQ)
	@$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(SEQ)/orfs ERMHOLD_ROOT=$(CURDIR) synth > $(SEQ)/synth.log 2>&1 \
	  || { tail -n 20 $(SEQ)/synth.log; echo "synthesis failed: $(SEQ)/synth.log"; exit 1; }
	@yosys -q -p "read_liberty -lib $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
	  read_verilog $(SEQ)/orfs/results/sky130hd/ermhold_seq/base/1_2_yosys.v; \
	  hierarchy -check -top ermhold_seq; write_json $(SEQ)/ermhold_seq.json"
	@$(PYTHON) flow/spice.py $(SEQ)/ermhold_seq.json $@ --kit $(HD)/spice/sky130_fd_sc_hd.spice

# The RTL built by Verilator for d_cosim, which the benches of the settled circuit run in place
# of the kit cells. The small-signal fixture's .op and .ac runs after the transient start
# d_cosim again, which an Icarus simulation cannot do. ngspice's vlnggen script names its
# library after the first .v file and skips .sv files, so it gets copies.
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

$(SEQ)/verilator/ermhold_seq_cosim.so: rtl/ermhold_seq_cosim.sv rtl/ermhold_seq.sv
	@rm -rf $(@D); mkdir -p $(@D)
	@cp rtl/ermhold_seq_cosim.sv $(@D)/ermhold_seq_cosim.v
	@cp rtl/ermhold_seq.sv $(@D)/ermhold_seq.v
	@cd $(@D) && ngspice -b $(VLNGGEN) -- -sv ermhold_seq_cosim.v ermhold_seq.v > vlnggen.log 2>&1; \
	if [ ! -s ermhold_seq_cosim.so ]; then tail -n 20 vlnggen.log; echo "Verilator build failed: $(@D)/vlnggen.log"; exit 1; fi
	@echo "built $@"

# The kit-cell sequencer clocked in ngspice at one corner, outside CI: make seqwave CORNER=ss_hot
seqwave: seq
	signoff sim benches/seq.toml seq --corner $(CORNER)

# Place and route of the sequencer with its figures; the flow bench runs the same script
flow:
	flow/flow.sh

clean:
	rm -rf build
