PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= osc
CORNER ?= tt
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

CROSSINGS := ss_hot_lowv,ff_cold_highv,tt_cold,tt_cold_wcs,tt_cold_bcs,tt_hot,tt_hot_wcs,tt_hot_bcs
CROSS_BENCHES := osc startup headroom tail_noise bias_loop

.PHONY: deps osc sim pytest test signoff gds pex parasitics check-rb-bulk layout-plots crossings rtl model

# PYTHON PACKAGES OF THE POST SCRIPTS
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ONE BENCH AT ONE CORNER
osc: deps pex model
	signoff sim signoff/vco.toml osc --corner tt

sim: deps pex model
	signoff sim signoff/vco.toml $(BENCH) --corner $(CORNER)

# VERILOG-A MODEL
model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	@mkdir -p build/model
	openvaf model/vco.va -o $@

# LAYOUT
# One script a drawing, run one at a time: KLayout's PCells race on a shared temporary file, so
# each run also gets its own TMPDIR.
DRAWINGS := $(wildcard layout/core.py layout/bias.py layout/buf.py)
PEX_CELLS := $(basename $(notdir $(DRAWINGS)))

gds:
	@mkdir -p build/gds
	@set -e; for s in $(DRAWINGS); do t=$$(mktemp -d); \
	  TMPDIR=$$t KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $$s || { rm -rf $$t; exit 1; }; \
	  rm -rf $$t; done

# The committed wiring includes are renewed only here; each leaf's rebuilt check holds its own to the drawing.
parasitics: gds
	cp build/gds/*_parasitics.spice top/

# Magic's netlist of each drawn leaf with its parallel fingers merged (m=N): signoff/vco.toml
# simulates these, each leaf's own configuration Magic's netlist as it is.
pex: gds
	@set -e; for c in $(PEX_CELLS); do signoff extract signoff/$$c.toml $$c; \
	  $(PYTHON) layout/reduce_pex.py build/extracted/$$c.spice build/extracted/$${c}_reduced.spice; done

check-rb-bulk: pex
	$(PYTHON) layout/check_rb_bulk.py build/extracted/core.spice

layout-plots: gds
	$(PYTHON) layout/plot_layout.py

# CONTROL LOGIC
# vco_ctrl with its d_cosim wrapper, loaded by ngspice through ivlng.
RTL_SRC := rtl/vco_ctrl.sv rtl/vco_ctrl_cosim.sv

rtl: build/rtl/vco_ctrl.vvp build/rtl/system_cosim.vvp

build/rtl/vco_ctrl.vvp: $(RTL_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s vco_ctrl_cosim -o $@ $(RTL_SRC)

# bench system's block: vco_ctrl with the bench's requests, which follow its en_tail
build/rtl/system_cosim.vvp: benches/system_cosim.sv rtl/vco_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s system_cosim -o $@ benches/system_cosim.sv rtl/vco_ctrl.sv

# CI
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: pex rtl model
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest check-rb-bulk signoff

# SPUR AGAINST RIPPLE FREQUENCY, OUTSIDE CI
# The model's typical-corner defaults alone (no transistor run), recorded for the datasheet.
.PHONY: spur-sweep
spur-sweep: deps model
	@mkdir -p doc/records
	$(PYTHON) -m meas.spur_sweep build/spur-sweep > doc/records/spur-sweep-tt.md; \
	  status=$$?; cat doc/records/spur-sweep-tt.md; exit $$status

# RANGE CROSSINGS, OUTSIDE CI
crossings: deps pex model
	@rm -rf build/crossings; mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do signoff sim -j 2 signoff/crossings/vco.toml $$b \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/$$b > build/crossings/$$b.txt 2>&1; \
	  cat build/crossings/$$b.txt; done
	PYTHONPATH=. $(PYTHON) signoff/crossings/record.py build/crossings doc/crossings.md

# PHASE-NOISE SWEEP, OUTSIDE CI
# Full Vtune sweep of bench phase_noise at one corner, recorded against CI's three points
# in doc/records/ (failures too): 72 transients and their slope fixtures, about three times
# the bench's CPU time. signoff sim and ngspice exit non-zero on a missed row or a failed run but
# leave what they wrote; the post scripts fail on a missing table, and the record says why.
PN_SWEEP := 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
PN_CI := build/signoff/vco.sim.phase_noise/spec/phase_noise/$(CORNER)
PN_DIR := work/pn-sweep-$(CORNER)

.PHONY: pn-sweep pushing-gnd
pn-sweep: model
	-signoff sim signoff/vco.toml phase_noise --corner $(CORNER)
	rm -rf $(PN_DIR) && mkdir -p $(PN_DIR) doc/records
	cp $(PN_CI)/run.sp $(PN_CI)/cells.spice $(PN_CI)/../../../spice/.spiceinit $(PN_DIR)/
	sed -i 's/foreach vtv 0.2 0.6 1.0/foreach vtv $(PN_SWEEP)/' $(PN_DIR)/run.sp
	-cd $(PN_DIR) && ngspice -b run.sp > run.log 2>&1
	PN_SWEEP="$(PN_SWEEP)" $(PYTHON) -m meas.pn_sweep $(PN_CI) $(PN_DIR) \
	  $$(sed -n 's/^\.temp //p' $(PN_CI)/run.sp) $(CORNER) > doc/records/pn-sweep-$(CORNER).md; \
	  status=$$?; cat doc/records/pn-sweep-$(CORNER).md; exit $$status

# PUSHING HELD TO GROUND, OUTSIDE CI
# Datasheet figure: fast supply pushing with VTUNE and VVAR on ground, recorded in doc/records/.
PG_OUT := build/records/pushing-gnd-$(CORNER)
PG_RUN := $(PG_OUT)/spec/pushing_gnd/$(CORNER)

pushing-gnd: deps pex model
	@mkdir -p doc/records work
	signoff sim signoff/records/vco.toml pushing_gnd --corner $(CORNER) --out $(PG_OUT) \
	  > work/pushing-gnd-$(CORNER).txt 2>&1; \
	  status=$$?; { echo "# Pushing held to ground at $(CORNER)"; echo; \
	  echo "Bench pushing_gnd (signoff/records/vco.toml): $$($(PYTHON) -m meas.netlists $(PG_RUN) 2>&1)."; \
	  echo "Fast read 3 to 6 ns after a 30 mV step inward at Vtune 0.6 V, MHz/V, each band and mode."; \
	  echo; echo '```'; grep -E '^(pushing_gnd|  kpush_gnd)' work/pushing-gnd-$(CORNER).txt; echo '```'; \
	  if [ $$status -ne 0 ]; then echo; echo "signoff sim exited $$status; the run's last lines:"; \
	    echo; echo '```'; tail -n 15 work/pushing-gnd-$(CORNER).txt | sed 's|$(CURDIR)/||g'; echo '```'; fi; } \
	  > doc/records/pushing-gnd-$(CORNER).md; cat doc/records/pushing-gnd-$(CORNER).md; exit $$status
