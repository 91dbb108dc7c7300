SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON311  ?= python3.11
VENV       := build/venv
PY         := $(VENV)/bin/python
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
# xschem and Magic write into HOME: a private one keeps an empty HOME and parallel runs apart
TOOLHOME   := $(CURDIR)/build/home

CELLS      = $(shell $(PY) -m ulvane.cells built)
# cells with a Liberty, and the kit cells that they are compared with
LIB_CELLS  = $(shell $(PY) -m ulvane.cells characterised)
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
KIT_CELLS  := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2_1
# the flop and the kit flops it is compared with (benches/compare.sp)
FLOP_CELLS := ul_dfrsbq_1 sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfstp_1
# the restore mux, its receiving flop and the kit inverter that drives A0 and A1 (benches/mux_path.sp)
MUX_PATH_CELLS := ul_tgmux2_1 ul_dfrsbq_1 sky130_fd_sc_hd__inv_1

export PDK_ROOT PDK

.PHONY: all venv views cdl mag lef gds lib characterise pins swing binpoint signoff leakage-report flop-compare \
	compare-report mux-path mux-path-report test pending commit-views clean
.DELETE_ON_ERROR:

all: lib signoff

$(VENV)/.done: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/.done

views: venv
	$(PY) -m ulvane.cells check
	$(MAKE) cdl mag lef gds

cdl: $(foreach c,$(CELLS),build/views/$(c).cdl)
mag: $(foreach c,$(CELLS),build/views/$(c).mag)
lef: $(foreach c,$(CELLS),build/views/$(c).lef)
gds: $(foreach c,$(CELLS),build/gds/$(c).gds)

# the .sym sets the .subckt port order; a stale netlist from an earlier run is removed first
build/views/%.cdl: cells/%/*.sch cells/%/*.sym src/ulvane/cdl.py
	@test -f cells/$*/$*.sch -a -f cells/$*/$*.sym || { echo "cells/$*: needs $*.sch and $*.sym"; exit 1; }
	@mkdir -p build/views build/xschem/$* $(TOOLHOME)/.xschem
	rm -f build/xschem/$*/$*.spice
	cd build/xschem/$* && HOME=$(TOOLHOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x -o . \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' \
	  $(CURDIR)/cells/$*/$*.sch >xschem.out 2>&1 || { cat xschem.out; exit 1; }
	$(PY) -m ulvane.cdl build/xschem/$*/$*.spice $* > $@

define cell_rules
build/views/$(1).mag: cells/$(1)/layout.tcl cells/template.tcl cells/scripts/layout.tcl cells/cells.toml
	@mkdir -p build/views build/magic/$(1) $$(TOOLHOME)
	$$(PY) -m ulvane.cells tcl $(1) > build/magic/$(1)/cell.tcl
	cd build/magic/$(1) && HOME=$$(TOOLHOME) ULVANE_ROOT=$$(CURDIR) ULVANE_OUT=$$(CURDIR)/build/views \
	  $$(MAGIC) < $$(CURDIR)/cells/scripts/layout.tcl > layout.out 2>&1 || { cat layout.out; exit 1; }
	@grep -q '^ULVANE LAYOUT DONE' build/magic/$(1)/layout.out || { cat build/magic/$(1)/layout.out; exit 1; }
	@grep '^magic drc' build/magic/$(1)/layout.out

# lef and gds from the committed .mag
build/views/$(1).lef build/gds/$(1).gds &: cells/$(1)/$(1).mag cells/scripts/abstract.tcl
	@mkdir -p build/views build/gds build/magic/$(1)
	cd build/magic/$(1) && HOME=$$(TOOLHOME) ULVANE_ROOT=$$(CURDIR) ULVANE_CELL=$(1) \
	  $$(MAGIC) < $$(CURDIR)/cells/scripts/abstract.tcl > abstract.out 2>&1 || { cat abstract.out; exit 1; }
	@grep -q '^ULVANE ABSTRACT DONE' build/magic/$(1)/abstract.out || { cat build/magic/$(1)/abstract.out; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

# one ngspice session a corner, the three side by side; then Liberty, Verilog and datasheets from them
lib: views
	signoff extract signoff/ulvane.toml $(LIB_CELLS) $(KIT_CELLS)
	$(MAKE) -j3 characterise
	@mkdir -p build/lib
	for c in $(LIB_CORNERS); do $(PY) -m ulvane.liberty build/lib/$$c/results.json --out build/lib || exit 1; done
	$(PY) -m ulvane.verilog build/lib/ulvane__tt_025C_1v80.lib build/lib/ulvane_gdi__tt_025C_1v80.lib \
	  --corner tt_025C_1v80 --out build/views
	$(PY) -m ulvane.datasheet --lib build/lib --out build/views $(LIB_CELLS)

characterise: $(foreach c,$(LIB_CORNERS),build/lib/$(c)/results.json)

# always remade: CI characterises on every landing
build/lib/%/results.json: FORCE
	$(PY) -m ulvane.characterise --corner $* --out build/lib $(LIB_CELLS)

FORCE:

commit-views: views
	for c in $(CELLS); do for v in cdl mag; do cp build/views/$$c.$$v cells/$$c/$$c.$$v; done; done
	$(MAKE) lef
	for c in $(CELLS); do cp build/views/$$c.lef cells/$$c/$$c.lef; done
	@mkdir -p lib
	cp build/lib/*.lib lib/
	for c in $(LIB_CELLS); do cp build/views/$$c.v cells/$$c/$$c.v; cp build/views/$$c.datasheet.md cells/$$c/datasheet.md; \
	  cp build/views/$$c.delay.svg cells/$$c/delay.svg; done

# each signal pin's on-track contact sites in the committed LEFs (library reference, Rails and pins)
pins: venv
	$(PY) -m ulvane.pins $(foreach c,$(CELLS),cells/$(c)/$(c).lef)

swing: venv
	signoff extract signoff/ulvane.toml ul_axs3_1
	$(PY) -m ulvane.swing --run-dir build/swing --report reports/swing.md

# ul_fs_1's BIN switching point against ul_axs3_1's stated window (cells.toml), at the end of the swing report
binpoint: venv
	signoff extract signoff/ulvane.toml ul_fs_1
	$(PY) -m ulvane.binpoint --run-dir build/binpoint --report reports/swing.md

signoff: views
	signoff run signoff/ulvane.toml

# the report names the commit, so the work tree must be that commit
leakage-report: venv
	git diff --quiet HEAD -- || { echo "leakage-report: commit first; the report names the commit that ran"; exit 1; }
	$(PY) -m ulvane.leakreport build/signoff/ulvane/spec/leak $$(git rev-parse --short HEAD) > reports/leakage.md.new
	mv reports/leakage.md.new reports/leakage.md

# ul_dfrsbq_1 against dfbbp_1, dfrtp_1 and dfstp_1: one ngspice run a corner, the three side by side
flop-compare: venv
	signoff extract signoff/ulvane.toml $(FLOP_CELLS)
	$(MAKE) -j3 $(foreach c,$(LIB_CORNERS),build/compare/$(c)/flops.json)

build/compare/%/flops.json: FORCE
	$(PY) -m ulvane.flopcompare --corner $* --out build/compare

# each cell against its kit cells, from the sessions of make lib and make flop-compare; the report names the commit
compare-report: venv
	git diff --quiet HEAD -- || { echo "compare-report: commit first; the report names the commit that ran"; exit 1; }
	$(PY) -m ulvane.compare build/lib $$(git rev-parse --short HEAD) --flops build/compare > reports/compare.md.new
	mv reports/compare.md.new reports/compare.md

# ul_tgmux2_1 between kit inverters and ul_dfrsbq_1, against the committed Liberty: the three corners side by side
mux-path: venv
	signoff extract signoff/ulvane.toml $(MUX_PATH_CELLS)
	$(MAKE) -j3 $(foreach c,$(LIB_CORNERS),mux-path-at-$(c))

# not the file as target: a corner whose Liberty is early exits 1 and keeps its paths.json for the report
mux-path-at-%: FORCE
	$(PY) -m ulvane.muxpath --corner $* --out build/muxpath

# the figures of make mux-path; the report names the commit
mux-path-report: venv
	git diff --quiet HEAD -- || { echo "mux-path-report: commit first; the report names the commit that ran"; exit 1; }
	$(PY) -m ulvane.muxpath --report build/muxpath $$(git rev-parse --short HEAD) > reports/mux_path.md.new
	mv reports/mux_path.md.new reports/mux_path.md

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

# two workers on any machine; a file's tests stay on one worker (loadfile), which balanced best
test: lib
	$(PY) -m pytest -q -p xdist -n 2 --dist loadfile tests
	$(MAKE) signoff

clean:
	rm -rf build
