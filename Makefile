# Ermhold sample-and-hold
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/runs

.PHONY: all func check test signoff blocks ron sine clean

all: func

# Held samples of the func bench at the typical corner
func:
	@signoff sim signoff/ermhold.toml func --corner tt; status=$$?; \
	cat build/signoff/ermhold.sim.func/spec/func/tt/post.log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; SIGNOFF OPEN passes, FAIL and ERROR stop
signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).log; \
	  tail -n 1 build/$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# Block benches at one corner, outside CI: make blocks CORNER=ss_cold
# ff_cold (1.98 V, -40 C) is no signoff corner. It is where the clock generator's gaps are shortest.
CORNER ?= tt
process_tt := tt
process_ss_cold := ss
process_ss_hot := ss
process_ff_hot := ff
process_ff_cold := ff
temp_tt := 27
temp_ss_cold := -40
temp_ss_hot := 125
temp_ff_hot := 125
temp_ff_cold := -40
vdd_tt := 1.8
vdd_ss_cold := 1.62
vdd_ss_hot := 1.62
vdd_ff_hot := 1.98
vdd_ff_cold := 1.98
BLOCK_BENCHES := bias cmfb clkgen leak ron lag

blocks: $(BLOCK_BENCHES:%=$(RUNS)/$(CORNER)/%.log)

$(RUNS)/$(CORNER)/%.log: benches/%.sp spice/*.spice
	@mkdir -p $(@D)
	sed -e 's#\.\./spice/#$(CURDIR)/spice/#' -e 's/^\.param vdd=.*/.param vdd=$(vdd_$(CORNER))/' $< > $(@D)/$*.body.sp
	printf '* $* at $(CORNER)\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(process_$(CORNER))\n.temp $(temp_$(CORNER))\n.include $*.body.sp\n' > $(@D)/$*.sp
	echo 'set num_threads=1' > $(@D)/.spiceinit
	cd $(@D) && ngspice -b $*.sp > $*.log 2>&1
	@grep -E '^[a-z0-9_]+ += ' $@

# On-resistance of S_in and S_fb over 0.3 V to 1.35 V at ss_cold (outside CI)
ron:
	$(MAKE) $(RUNS)/ss_cold/ron.log CORNER=ss_cold

# Near-Nyquist sine through the whole circuit, outside CI: make sine CORNER=ss_cold
# The run takes the solver options of the signoff configuration, so its figures compare with the rows.
SPICE_OPTIONS = $(shell sed -n 's/^options *= *"\(.*\)"/\1/p' signoff/ermhold.toml)

sine: $(RUNS)/$(CORNER)/sine.log
	PYTHONPATH=$(CURDIR) $(PYTHON) -m ermhold.spectrum --skip 4 --file $(RUNS)/$(CORNER)/held.dat

$(RUNS)/$(CORNER)/sine.log: benches/sine.sp benches/fixture.spice spice/*.spice
	@mkdir -p $(@D)
	rm -f $(@D)/held.dat
	sed -e 's#\.\./spice/#$(CURDIR)/spice/#' -e 's#^\.include fixture#.include $(CURDIR)/benches/fixture#' \
	  -e 's/^\.param vdd=.*/.param vdd=$(vdd_$(CORNER))/' $< > $(@D)/sine.body.sp
	printf '* sine at $(CORNER)\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(process_$(CORNER))\n.temp $(temp_$(CORNER))\n.option $(SPICE_OPTIONS)\n.include sine.body.sp\n' > $(@D)/sine.sp
	echo 'set num_threads=1' > $(@D)/.spiceinit
	cd $(@D) && ngspice -b sine.sp > sine.log 2>&1

clean:
	rm -rf build
