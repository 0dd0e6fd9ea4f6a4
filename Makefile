CORNER ?= typ
CONFIG := signoff/weytail.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM := build/signoff/weytail.sim.pulse/spec/pulse
PYTHON ?= python3

ifeq ($(CORNER),all)
SIM_CORNERS := typ slow fast
else
SIM_CORNERS := $(CORNER)
endif

.PHONY: sim test pytest signoff logs layout model datasheet clean

# CHANNEL AT 25 FC
sim:
	@for corner in $(SIM_CORNERS); do \
	  signoff sim $(CONFIG) pulse --corner $$corner || exit 1; \
	  mkdir -p build/plots; \
	  $(PYTHON) -m weytail.plots pulse $(SIM)/$$corner/pulse.dat build/plots/pulse_$$corner.png \
	    --title "25 fC at $$corner, code 4 (schematic)" || exit 1; \
	  echo "plot: build/plots/pulse_$$corner.png"; \
	done
ifeq ($(CORNER),all)
	signoff sim $(CONFIG) pulse --corner typ --samples 5
endif

# TESTS AND SIGN-OFF
test: pytest signoff logs

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

logs:
	$(PYTHON) -m weytail.logscan build/signoff

# NOT BUILT YET
layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
