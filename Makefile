SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PYTHON_BASE ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
TOOL := $(PY) -m plumbguard
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := esd_dp esd_dn
BENCHES := clamp_leak clamp_ramp clamp_pulse sparam noise bias_bench enable disabled iip3 ramp tlp
SYMBOLS := $(wildcard xschem/*.sym)
VARIANTS := esd_dp_n25 esd_dp_n75 esd_dp_comb5 esd_dn_n25 esd_dn_n75 esd_dn_comb5
SOURCES := $(wildcard plumbguard/*.py)
WORKERS ?= $(shell nproc)

.PHONY: lna_a test layouts netlists esd-table spiral-table size check middle-node bias-study clamp-study guard-rings fixtures lock clean

lna_a: layouts netlists esd-table spiral-table size bias-study clamp-study guard-rings check middle-node
	signoff run signoff/lna_a.toml

test: $(VENV)/.done
	$(PY) -m pytest

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]' --config-settings editable_mode=compat
	touch $@

layouts: $(CELLS:%=build/gds/%.gds) build/variants.done build/gds/clamp.gds

netlists: $(CELLS:%=build/netlist/%.spice) $(VARIANTS:%=build/netlist/%.spice) build/netlist/clamp.spice \
  build/netlist/bias.spice build/netlist/lna_a.spice build/xschem/clamp.sch $(BENCHES:%=build/benches/%.spice)

build/gds/clamp.gds: specs/clamp.toml $(SOURCES) $(VENV)/.done
	$(TOOL) draw-clamp $< -o $@

build/gds/%.gds: specs/%.toml $(SOURCES) $(VENV)/.done
	$(TOOL) draw $< -o $@

# the supply clamp's schematic as the tool writes it, held equal to the committed one
build/xschem/clamp.sch: specs/clamp.toml $(SOURCES) $(VENV)/.done
	$(TOOL) clamp-schematic $< -o $@

# lna_a's benches at every corner with the extracted diode cells, as drawn and junction-only, going round the
# sizing with the simulated Zs at the pad at most three times
check: netlists esd-table size
	$(TOOL) check signoff/lna_a.limits.toml --config signoff/lna_a.toml --netlist build/netlist/lna_a.spice \
	  --extracted build/extracted --output build/lna_a/check --workers $(WORKERS) \
	  --design build/lna_a/design.json --spec specs/lna_a.toml --rounds 3

# stage 1's middle node as sized, with an interstage spiral and as a merged cascode, and the noise split
middle-node: size
	$(TOOL) middle-node build/lna_a/design.json --output build/middle --workers $(WORKERS)

# the two bias references over the corners, for the reference manual
bias-study: size
	$(TOOL) bias-study specs/bias_study.toml --output build/bias --workers $(WORKERS)

# the leakage budget and the clamp's candidates, for the reference manual
clamp-study: size
	$(TOOL) clamp-study specs/clamp_study.toml --output build/clamp --workers $(WORKERS)

# every MOS and diode of the drawn cells in a closed guard ring on its supply
guard-rings: $(CELLS:%=build/gds/%.gds) build/gds/clamp.gds
	$(TOOL) guard-rings $^

# the table's other finger counts are drawn with their schematics from the cells' specs
build/variants.done: specs/esd_table.toml $(CELLS:%=specs/%.toml) $(SOURCES) $(VENV)/.done
	$(TOOL) variants $< --gds build/gds --schematics build/xschem
	touch $@

build/xschem/%.sch: build/variants.done
	test -f $@ && touch $@

# xschem wants ~/.xschem, parallel runs need the undo buffer in memory, the kit's xschemrc reads
# PDK, which names another kit on this machine, lvs_netlist 1 writes each symbol's lvs_format, and the
# project's own symbols are found through XSCHEM_USER_LIBRARY_PATH
define netlist
	mkdir -p "$(HOME)/.xschem" $(dir $@)
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_netlist $(1)' \
	  -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $< > /dev/null 2>&1
	grep -q '^\.subckt $(2)' $@
endef

build/netlist/%.spice: xschem/%.sch $(SYMBOLS)
	$(call netlist,0,$*)

# xschem writes the cells that lna_a places into its netlist
build/netlist/lna_a.spice: xschem/bias.sch xschem/clamp.sch $(CELLS:%=xschem/%.sch)

# testbenches find the project's own symbols through XSCHEM_USER_LIBRARY_PATH
build/benches/%.spice: xschem/%.sch $(SYMBOLS)
	mkdir -p "$(HOME)/.xschem" $(dir $@)
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 0; set undo_type memory; set lvs_netlist 0' \
	  -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $< > /dev/null 2>&1
	grep -q '^xdut ' $@

build/netlist/%.spice: build/xschem/%.sch
	$(call netlist,0,$*)

# a file target, so that the CI's build step and make lna_a extract and tabulate the diodes once
esd-table: build/esd/table.json

build/esd/table.json: $(CELLS:%=build/gds/%.gds) build/variants.done $(CELLS:%=build/netlist/%.spice) \
  $(VARIANTS:%=build/netlist/%.spice) specs/esd_table.toml $(SOURCES) $(VENV)/.done
	signoff extract signoff/lna_a.toml $(CELLS) $(VARIANTS)
	$(TOOL) esd-table specs/esd_table.toml --netlists build/netlist --extracted build/extracted --output build/esd

# the spiral model against its second methods, for the reference manual
spiral-table: build/spiral/table.rst

build/spiral/table.rst: specs/spiral_table.toml models/spiral.spice $(SOURCES) $(VENV)/.done
	$(TOOL) spiral-table $< --output $(dir $@)

# the sizing order of lna_a, from the design intent, the locked limits and the diode table
size: esd-table
	$(TOOL) size specs/lna_a.toml --output build/lna_a --workers $(WORKERS)
	$(TOOL) schematic build/lna_a/design.json -o build/xschem/lna_a.sch

# the sizing's ngspice runs against differential evolution, a benchmark run by hand and never in CI
PERF_WORKERS ?= $(WORKERS)

.PHONY: perf
perf: $(VENV)/.done
	$(PY) perf/differential_evolution.py build/lna_a/design.json --workers $(PERF_WORKERS)

# copies from outside the project, run by hand: make fixtures SEEDS=<folder of the reference paper>
fixtures:
	@test -n "$(SEEDS)" || { echo "give the folder of the reference paper: make fixtures SEEDS=<folder>"; exit 1; }
	$(PYTHON_BASE) scripts/copy_reference_table.py "$(SEEDS)" tests/fixtures/reference_table_1.txt

lock:
	@test -n "$(LOCK)" || { echo "give the folder of the locked files: make lock LOCK=<folder>"; exit 1; }
	cp "$(LOCK)/signoff/lna_a.limits.toml" signoff/lna_a.limits.toml

# the spiral test cell, one inductor2 checked by the kit's KLayout LVS and by the own check of its parameters
.PHONY: spiral-cell spiral-netlists spiral-lvs

spiral-cell: build/gds/spiral_test.gds build/xschem/spiral_test.sch

spiral-netlists: build/netlist/spiral_test.spice build/lvs/spiral_test.cdl

build/gds/spiral_test.gds build/xschem/spiral_test.sch &: specs/spiral_test.toml xschem/spiral.sym $(SOURCES) $(VENV)/.done
	$(TOOL) spiral-cell $< --gds build/gds/spiral_test.gds --schematic build/xschem/spiral_test.sch

build/netlist/spiral_test.spice: build/xschem/spiral_test.sch xschem/spiral.sym
	$(call netlist,0,spiral_test LA LB SUB$$)

build/lvs/spiral_test.cdl: build/xschem/spiral_test.sch xschem/spiral.sym
	$(call netlist,1,spiral_test LA LB SUB$$)

spiral-lvs: build/gds/spiral_test.gds build/lvs/spiral_test.cdl
	$(TOOL) spiral-lvs specs/spiral_test.toml --gds build/gds/spiral_test.gds --netlist build/lvs/spiral_test.cdl --runs build/lvs

clean:
	rm -rf build
