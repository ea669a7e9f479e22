# Ermhold sample-and-hold
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/runs

.PHONY: all func check test signoff ron clean

all: func

# Held samples of the func bench at the typical corner
func:
	signoff sim signoff/ermhold.toml func --corner tt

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

# On-resistance of S_in and S_fb over 0.3 V to 1.35 V at ss_cold (outside CI)
ron:
	@mkdir -p $(RUNS)/ron
	sed -e 's#\.\./spice/#$(CURDIR)/spice/#' -e 's/^\.param vdd=.*/.param vdd=1.62/' benches/ron.sp > $(RUNS)/ron/body.sp
	printf '* ron at ss_cold\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp -40\n.include body.sp\n' > $(RUNS)/ron/ron.sp
	cd $(RUNS)/ron && ngspice -b ron.sp | tee ron.log

clean:
	rm -rf build
