CELLS := ssf_slice ssf_array ssf_network error_amp string_dac gain_trim sense_divider bias_mirrors switch_driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all setup netlists schematics check-schematics levels test pytest signoff clean

all: netlists

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@test -s $@

schematics:
	$(PYTHON) xschem/draw.py $(CELLS:%=xschem/cells/%.cir)

check-schematics:
	@mkdir -p build/drawn/cells
	@cp $(CELLS:%=xschem/cells/%.cir) build/drawn/cells/
	$(PYTHON) xschem/draw.py $(CELLS:%=build/drawn/cells/%.cir)
	@for cell in $(CELLS); do sed 's|build/drawn/cells|xschem/cells|' build/drawn/$$cell.sch | cmp -s - xschem/$$cell.sch || { echo "xschem/$$cell.sch differs from its cell file"; exit 1; }; done
	@for symbol in build/drawn/*.sym; do cmp -s $$symbol xschem/$$(basename $$symbol) || { echo "xschem/$$(basename $$symbol) differs from its cell file"; exit 1; }; done

# the whole driver at typical, its eight levels
levels: setup netlists
	signoff sim signoff/terracerail.toml function --corner tt

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@start=$$(date +%s); status=0; \
	signoff run signoff/terracerail.toml || status=$$?; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: setup check-schematics pytest signoff

clean:
	rm -rf build
