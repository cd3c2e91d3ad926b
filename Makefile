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

.PHONY: venv tables bench pytest signoff test core netlist model datasheet clean crossings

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

# each block's shortest bench at the crossings of the specification's ranges, once and outside CI
crossings: $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) scripts/crossings.py --out build/crossings --doc doc/crossings.rst --jobs 3

clean:
	rm -rf build spec
