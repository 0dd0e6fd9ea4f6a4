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

.PHONY: sim test pytest signoff logs results plots crossings powerup dc-table review datasheet-records datasheet \
  layout layout-gds layout-plot model clean

# CHANNEL AT 25 FC
sim:
	@for corner in $(SIM_CORNERS); do \
	  signoff sim $(CONFIG) pulse --corner $$corner || exit 1; \
	  mkdir -p build/plots; \
	  $(PYTHON) -m weytail.plots build/plots/pulse_$$corner.png $$corner=$(SIM)/$$corner/pulse.dat \
	    --title "25 fC at $$corner, code 4 (canceller extracted)" || exit 1; \
	  echo "plot: build/plots/pulse_$$corner.png"; \
	done
ifeq ($(CORNER),all)
	signoff sim $(CONFIG) pulse --corner typ --samples 5
endif

# TESTS AND SIGN-OFF
test: pytest layout-gds signoff logs

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

logs:
	$(PYTHON) -m weytail.logscan build/signoff

# RESULTS OF THE LAST SIGN-OFF RUN
RUN ?= signoff run signoff/weytail.toml
results:
	$(PYTHON) -m weytail.results build/signoff/weytail/spec/table.md "$(RUN)" > doc/results.md

# PLOT FOR THE DOCUMENTS
plots:
	@for corner in typ slow fast; do signoff sim $(CONFIG) pulse --corner $$corner || exit 1; \
	  mkdir -p build/plots/$$corner; cp $(SIM)/$$corner/pulse.dat build/plots/$$corner/; done
	$(PYTHON) -m weytail.plots doc/plots/pulse_corners.png typ=build/plots/typ/pulse.dat \
	  slow=build/plots/slow/pulse.dat fast=build/plots/fast/pulse.dat \
	  --title "25 fC hit, code 4, canceller extracted (make plots)"

# OUTSIDE CI
# Each target keeps what signoff printed under build/records/, failures too.
RECORDS := build/records
CROSSING_CORNERS := ffhot_low sscold_fastpassives ffhot_slowpassives

crossings:
	@mkdir -p $(RECORDS); rm -f $(RECORDS)/crossings.txt
	@for corner in $(CROSSING_CORNERS); do for bench in pulse zin loops startup trim dc; do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner 2>&1 | tee -a $(RECORDS)/crossings.txt; \
	done; done

# The settling and gain benches at both corners in one call. A failed run still leaves its lines in the
# printout, which starts with the command and ends with its exit status as make datasheet reads it.
POWERUP_RUN := signoff sim benches/records.toml powerup powerup_gain --corner typ,slow -j 2
POWERUP_SIM := build/signoff/records.sim.powerup+powerup_gain/spec

powerup: SHELL := /bin/bash
powerup:
	@mkdir -p $(RECORDS); rm -rf $(RECORDS)/powerup.txt $(RECORDS)/powerup_*.dat $(RECORDS)/powerup $(RECORDS)/powerup_gain
	@echo "$(POWERUP_RUN)" > $(RECORDS)/powerup.txt
	@set -o pipefail; failed=0; $(POWERUP_RUN) 2>&1 | tee -a $(RECORDS)/powerup.txt || failed=1; \
	for bench in powerup powerup_gain; do cp -rp $(POWERUP_SIM)/$$bench $(RECORDS)/$$bench || failed=1; \
	  for corner in typ slow; do \
	    cp $(POWERUP_SIM)/$$bench/$$corner/$$bench.dat $(RECORDS)/$${bench}_$$corner.dat || failed=1; \
	  done; done; echo "exit status $$failed" >> $(RECORDS)/powerup.txt; exit $$failed

dc-table:
	@mkdir -p $(RECORDS)
	@for corner in typ slow; do signoff sim $(CONFIG) dc --corner $$corner --schematic || exit 1; \
	  cp build/signoff/weytail.sim.dc/spec/dc/$$corner/dc_table.csv $(RECORDS)/dc_$$corner.csv; done
	@signoff sim benches/crossings.toml dc --corner ffhot_low --schematic
	@cp build/signoff/crossings.sim.dc/spec/dc/ffhot_low/dc_table.csv $(RECORDS)/dc_ffhot_low.csv
	$(PYTHON) -m weytail.dcreport $(RECORDS)/dc_typ.csv $(RECORDS)/dc_slow.csv $(RECORDS)/dc_ffhot_low.csv > doc/dc_table.md

review:
	@mkdir -p $(RECORDS)
	@{ for corner in slow fast; do signoff sim benches/diagnostics.toml preamp_gain --corner $$corner; done; \
	   for corner in typ slow fast; do signoff sim benches/diagnostics.toml integrator_b_ac --corner $$corner; done; \
	   for corner in typ slow; do signoff sim benches/diagnostics.toml canceller_trim --corner $$corner; done; \
	   for corner in typ slow fast; do signoff sim benches/diagnostics.toml psrr_blocks --corner $$corner --samples 20; done; \
	   for corner in typ slow; do signoff sim $(CONFIG) pulse --corner $$corner; \
	     signoff sim benches/diagnostics.toml pulse_fine --corner $$corner; done; \
	   for corner in typ fast; do signoff sim benches/diagnostics.toml residual --corner $$corner; \
	     signoff sim benches/diagnostics.toml residual_fine --corner $$corner; done; } 2>&1 | tee $(RECORDS)/review.txt

# DATASHEET
# The records' printout starts with the command and ends with its exit status, which make datasheet reads.
SWEEP_RUN := signoff sim benches/records.toml charge_sweep --corner typ,slow,fast -j 3
ZIN_RUN := signoff sim benches/records.toml zin --corner typ,slow,fast --samples 5 -j 3

datasheet-records:
	@mkdir -p $(RECORDS)
	@rm -rf $(RECORDS)/charge_sweep $(RECORDS)/charge_sweep.txt $(RECORDS)/zin $(RECORDS)/zin.txt
	@echo "$(SWEEP_RUN)" > $(RECORDS)/charge_sweep.txt
	@{ $(SWEEP_RUN) 2>&1; echo "exit status $$?"; } | tee -a $(RECORDS)/charge_sweep.txt
	@tail -n 1 $(RECORDS)/charge_sweep.txt | grep -qx "exit status 0" || \
	  { echo "make $@: the charge sweep failed, see $(RECORDS)/charge_sweep.txt" >&2; exit 1; }
	cp -rp build/signoff/records.sim.charge_sweep/spec/charge_sweep $(RECORDS)/charge_sweep
	@echo "$(ZIN_RUN)" > $(RECORDS)/zin.txt
	@{ $(ZIN_RUN) 2>&1; echo "exit status $$?"; } | tee -a $(RECORDS)/zin.txt
	@tail -n 1 $(RECORDS)/zin.txt | grep -qx "exit status 0" || \
	  { echo "make $@: the input impedance samples failed, see $(RECORDS)/zin.txt" >&2; exit 1; }
	cp -rp build/signoff/records.sim.zin/spec/zin $(RECORDS)/zin

datasheet:
	$(PYTHON) -m weytail.datasheet --signoff build/signoff --records $(RECORDS) --out doc/datasheet.md \
	  --plots doc/plots

# DRAWN CANCELLER
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-gds:
	@mkdir -p build/layout
	rm -f build/layout/canceller_magic.gds build/layout/canceller.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/canceller.tcl </dev/null > build/layout/magic.log 2>&1
	@grep -q '^wrote build/layout/canceller_magic.gds' build/layout/magic.log || { grep -i error build/layout/magic.log >&2; echo "magic did not finish, see build/layout/magic.log" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/gds_fix.py build/layout/canceller_magic.gds build/layout/rhigh.txt build/layout/canceller.gds

layout: layout-gds
	signoff run signoff/weytail_canceller.toml --only drc,lvs,pex

layout-plot: layout-gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/canceller.gds doc/plots/canceller_layout.png

# MODEL
# The OSDI file for other decks, then the model and rate benches at typ with their records.
MODEL_RUN := signoff sim $(CONFIG) model rate --corner typ -j 2

model: layout-gds
	@mkdir -p build/model $(RECORDS)
	openvaf model/channel.va -o build/model/channel.osdi
	@echo "$(MODEL_RUN)" > $(RECORDS)/model.txt
	@{ $(MODEL_RUN) 2>&1; echo "exit status $$?"; } | tee -a $(RECORDS)/model.txt
	@tail -n 1 $(RECORDS)/model.txt | grep -qx "exit status 0" || \
	  { echo "make $@: the model benches failed, see $(RECORDS)/model.txt" >&2; exit 1; }
	cp build/signoff/weytail.sim.model+rate/spec/model/typ/model_compare.dat $(RECORDS)/model_compare_typ.dat
	cp build/signoff/weytail.sim.model+rate/spec/rate/typ/rate_baseline.dat $(RECORDS)/rate_baseline_typ.dat

clean:
	rm -rf build
