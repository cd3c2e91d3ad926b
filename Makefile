# hamfly build and verification

CONFIG := signoff/hamfly.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
CORNER ?= tt
BENCH ?= converter
TEMP ?=

BENCHES := converter load_step balance_step balance_offset cmfb_loop error_amp_loop noise enable_low ea_offset
GROUP_balance := balance_offset balance_step cmfb_loop
GROUP_all := $(BENCHES)
selected = $(or $(GROUP_$(BENCH)),$(filter $(BENCH),$(BENCHES)))
at_temp = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: venv tables bench pytest signoff test core netlist model datasheet clean crossings startup

venv: $(PYTHON)

$(PYTHON): requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

# gm/ID sizing tables, committed
tables: $(PYTHON)
	$(PYTHON) scripts/gmid.py --out sizing --work build/gmid

bench: $(PYTHON) netlist
	@test -n "$(selected)" || { echo "unknown bench $(BENCH); one of: balance all $(BENCHES)"; exit 2; }
	@set -e; for name in $(selected); do \
		echo "== $$name at $(CORNER) $(TEMP)"; \
		PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) $$name --corner $(CORNER) $(at_temp); \
	done

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the drawn balance core is judged from a fresh GDS, which is never committed
signoff: $(PYTHON) core netlist
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/balance_core.toml

test: pytest signoff

# balance core layout and its picture
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

core: $(PYTHON)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON) layout/balance_core.py --out build/gds/balance_core.gds --work build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/snapshot.py -rd gds=build/gds/balance_core.gds -rd png=doc/balance_core_layout.png

# extracted core for the converter benches, with Magic's fingers merged into multi-finger devices
netlist: $(PYTHON) core
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract signoff/balance_core.toml balance_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/balance_core.spice build/extracted/balance_core.merged.spice

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

# The commands in OUT/commands, three at a time, each with its output, exit status and seconds beside its
# folder (the last word of the command), and the wall time of them all in OUT/seconds
define run_three
start=$$(date +%s); \
	PATH=$(abspath $(VENV))/bin:$$PATH xargs -P 3 -d '\n' -n 1 sh -c \
		'out=$${0##* }; mkdir -p $$out; begun=$$(date +%s); $$0 > $$out.log 2>&1; echo $$? $$(($$(date +%s) - begun)) > $$out.status; echo "$$out: $$(cat $$out.status)"' \
		< $(1)/commands; \
	echo $$(($$(date +%s) - start)) > $(1)/seconds
endef

# each block's shortest bench at the crossings of the specification's ranges, once and outside CI
CROSSING_CONFIG := benches/crossings.toml
CROSSING_OUT := build/crossings

# A run is a bench and the conditions that it is held at, one --at each after a colon. The converter's
# rows also name vin and temp, and every distinct set of conditions would be a converter run of its own,
# so it is held at the crossing's own input and temperature and all its rows share one run.
CROSSING_RUNS := converter:iload=0.2:temp={temp}:vin={vin} enable_stop power_up enable_low error_amp_loop \
	ea_offset noise balance_offset cmfb_loop ramp_mismatch

crossing_points = import sys, tomllib; corners = tomllib.load(open(sys.argv[1], "rb"))["corner"]; \
	print("\n".join("%s %s %s" % (corner["name"], corner["temp"], corner["params"]["vin"]) for corner in corners))

crossings: $(PYTHON) netlist
	rm -rf $(CROSSING_OUT)
	mkdir -p $(CROSSING_OUT)
	git rev-parse --short HEAD > $(CROSSING_OUT)/commit
	git status --porcelain -- cells benches > $(CROSSING_OUT)/changed
	$(PYTHON) -c '$(crossing_points)' $(CROSSING_CONFIG) > $(CROSSING_OUT)/points

# commands
	@while read crossing temp vin; do \
		for run in $(CROSSING_RUNS); do \
			bench=$${run%%:*}; \
			at=$$(echo "$${run#$$bench}" | sed -e 's/:/ --at /g' -e "s/{temp}/$$temp/g" -e "s/{vin}/$$vin/g"); \
			echo "signoff sim $(CROSSING_CONFIG) $$bench --corner $$crossing -j 1$$at --out $(CROSSING_OUT)/$$crossing/$$bench"; \
		done; \
	done < $(CROSSING_OUT)/points > $(CROSSING_OUT)/commands
	@cat $(CROSSING_OUT)/commands

	$(call run_three,$(CROSSING_OUT))

	$(PYTHON) scripts/crossing_record.py $(CROSSING_OUT) doc/crossings.rst
	@awk '$$1 != 0 { print FILENAME ": signoff sim exited with " $$1; failed = 1 } END { exit failed }' $(CROSSING_OUT)/*/*.status

# start-up from empty to regulation at tt, slow and fast, about 50 us of converter each, once and outside CI
STARTUP_CONFIG := benches/startup.toml
STARTUP_OUT := build/startup

startup: $(PYTHON) netlist
	rm -rf $(STARTUP_OUT)
	mkdir -p $(STARTUP_OUT)
	git rev-parse --short HEAD > $(STARTUP_OUT)/commit
	git status --porcelain -- cells benches > $(STARTUP_OUT)/changed
	for corner in tt slow fast; do \
		echo "signoff sim $(STARTUP_CONFIG) startup --corner $$corner -j 1 --out $(STARTUP_OUT)/$$corner/startup"; \
	done > $(STARTUP_OUT)/commands
	$(call run_three,$(STARTUP_OUT))
	$(PYTHON) scripts/startup_record.py $(STARTUP_OUT) doc/startup.rst
	@awk '$$1 != 0 { print FILENAME ": signoff sim exited with " $$1; failed = 1 } END { exit failed }' $(STARTUP_OUT)/*/*.status

clean:
	rm -rf build spec
