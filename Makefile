TYPED_CELLS := ssf_slice ssf_array ssf_network string_segment string_dac gain_trim power_good col_slice col_array col_network col_filter col_divider col_amp
WIRED_CELLS := error_amp sense_divider bias_mirrors switch_driver
CELLS := $(TYPED_CELLS) $(WIRED_CELLS)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS := $(CELLS:%=build/%.spice)

SHELL := /bin/bash

# a tool's output goes to its log, and only a failure prints the log's tail
define logged
{ $(1); } > $(2) 2>&1 || { status=$$?; tail -n 40 $(2); echo "failed with status $$status, whole log in $(2)"; exit $$status; }
endef

.PHONY: all setup netlists layout picture schematics check-schematics levels crossings model-sweep trim-drift trim-report test pytest signoff clean

all: netlists layout

setup:
	@mkdir -p build
	@echo "installing numpy, scipy and pytest"
	@$(call logged,$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest,build/pip.log)

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlisting $<"
	@$(call logged,xschem -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' --rcfile $(XSCHEMRC) -o build -N $*.spice $< && test -s $@,build/xschem/$*.log)

# the drawn blocks; Magic reads each script in batch, and stdin is closed so
# that an error in a script ends Magic instead of leaving it at its prompt
DRAWN := ssf_array string_dac gain_trim sense_divider col_divider col_filter bias_mirrors switch_driver
LAYOUTS := $(sort $(DRAWN:%=build/layout/%.gds))
layout: $(LAYOUTS)

# the helpers that the scripts share
SHARED_TCL := layout/common.tcl layout/string_unit.tcl layout/divider_tracks.tcl

build/layout/%.gds: layout/%.tcl $(SHARED_TCL)
	@rm -f $@
	@mkdir -p build/layout
	@echo "drawing $* in Magic"
	@$(call logged,magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null && test -s $@,build/layout/$*.log)

# the committed picture of the drawn blocks
picture: $(LAYOUTS)
	$(PYTHON_EXE) layout/render.py

# the datasheet's curves, drawn into doc/curves from the last sign-off run; RUN names that run in each footer
.PHONY: curves
curves: setup
	@test -n "$(RUN)" || { echo 'name the run: make curves RUN="signoff run of DATE at commit HASH"'; exit 1; }
	@$(call logged,$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib,build/pip-matplotlib.log)
	$(PYTHON) doc/curves.py build/signoff/terracerail/spec --run "$(RUN)"

schematics:
	$(PYTHON) xschem/draw.py $(TYPED_CELLS:%=xschem/cells/%.cir)

check-schematics:
	@mkdir -p build/drawn/cells
	@cp $(TYPED_CELLS:%=xschem/cells/%.cir) build/drawn/cells/
	$(PYTHON) xschem/draw.py $(TYPED_CELLS:%=build/drawn/cells/%.cir)
	@for cell in $(TYPED_CELLS); do sed 's|build/drawn/cells|xschem/cells|' build/drawn/$$cell.sch | cmp -s - xschem/$$cell.sch || { echo "xschem/$$cell.sch differs from its cell file"; exit 1; }; done
	@for symbol in build/drawn/*.sym; do cmp -s $$symbol xschem/$$(basename $$symbol) || { echo "xschem/$$(basename $$symbol) differs from its cell file"; exit 1; }; done

# the whole driver at typical, its eight levels
levels: setup netlists layout
	signoff sim signoff/terracerail.toml function --corner tt

# each block's shortest bench and the trim search at the crossings, once,
# outside CI; the results are recorded in doc/crossings.rst. The level bench's
# mismatch samples are left out, because at five corners they would be 400 trim
# searches of about 40 s each.
CROSSINGS := ss_cold_typ_rc,ff_hot_low_vdd,ss_low_rc,ff_high_rc,ss_low_rc_high_vdd
crossings: setup netlists layout
	@mkdir -p build
	@status=0; signoff sim benches/crossings.toml function step codestep fullscale powerup latevref unpowered biasloss loop_outer loop_inner iq level col_step col_loop_outer col_loop_inner col_release col_powerup col_disturb col_supply --corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; exit $$status

# the model's sweeps over every trim code, code and temperature, outside CI;
# the results are recorded in doc/model.rst
model-sweep: setup netlists layout
	@mkdir -p build
	@status=0; signoff sim benches/sweep.toml sweep --corner tt,ss_cold,ff_hot --out build/model-sweep > build/model-sweep.log 2>&1 || status=$$?; \
	cat build/model-sweep.log; exit $$status

# the drift that a trim at 27 C leaves at both ends of the temperature range, on the transistors at tt
trim-drift: setup netlists layout
	@mkdir -p build
	@status=0; signoff sim signoff/terracerail.toml level --corner tt --samples 0 --at temp=-20,85 --out build/trim-drift > build/trim-drift.log 2>&1 || status=$$?; \
	cat build/trim-drift.log; exit $$status

# spread before and after the production trim over the mismatch samples of the last sign-off run
trim-report:
	$(PYTHON) trim/report.py build/signoff/terracerail/spec/level

pytest: netlists
	$(PYTHON) -m pytest -q tests

# each configuration's report is printed and kept in build/signoff-NAME.log
CONFIGS := ssf_array string dividers bias terracerail
signoff: netlists layout
	@start=$$(date +%s); status=0; set -o pipefail; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml 2>&1 | tee build/signoff-$$config.log || status=$$?; \
	done; \
	echo "production trim over the mismatch samples:"; $(PYTHON) trim/report.py build/signoff/terracerail/spec/level || status=$$?; \
	seconds=$$(( $$(date +%s) - start )); \
	for config in $(CONFIGS); do echo "$$config: $$(tail -n 1 build/signoff-$$config.log)"; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	echo "signoff wall time: $$seconds s"; \
	exit $$status

test: setup check-schematics pytest signoff

clean:
	rm -rf build
