PYTHON ?= python3
CONFIG := signoff/ossel_mixer.toml

.PHONY: setup test mix18 signoff design-runs code-sweep crossings clean layout layout-plot nodes schematic-runs lo-drive model datasheet fits tolerances rc-compare

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON)
LEAVES := ossel_cell_end ossel_cell_inner ossel_gate_line ossel_drain_line ossel_if_filter ossel_bias
LAYOUT_CELLS := $(LEAVES) ossel_core

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt

test: setup layout
	$(PYTHON) -m pytest -q

mix18: setup layout model
	signoff sim $(CONFIG) mix18 --corner tt

signoff: setup layout model
	signoff run $(CONFIG)

design-runs: setup layout
	$(PYTHON) design/runs.py

clean:
	rm -rf build spec

code-sweep: setup layout
	signoff sim $(CONFIG) mix18 --corner tt,slow,fast --samples 0 --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

CROSSINGS := slow_hot,fast_hot_low,slow_passives_fast,fast_passives_slow

crossings: setup layout
	for bench in mix18 conversion match stress bias startup; do \
	  signoff sim design/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || exit 1; \
	done

# layout: one Magic script a cell, run in build/layout so that the core finds the leaves' .mag;
# then the kit's space rules beside wide lines, which signoff's drc measures shielded (README, Tools)
layout: setup $(LAYOUT_CELLS:%=build/layout/%.gds)
	$(KLAYOUT_PYTHON) layout/wide_space.py $(LAYOUT_CELLS:%=build/layout/%.gds)

# the core's script also writes its lead list, which leads.py turns into the lead file that
# ossel_mixer includes; it runs after extblock.py, the last writer of the GDS, so that the lead
# file is newer than the GDS; a failure removes the GDS, so that the next make redraws the core
LEAD_LIST := build/layout/ossel_core_leads.txt
LEAD_FILE := build/layout/ossel_leads.spice

build/layout/ossel_core.gds: layout/ossel_core.tcl layout/extblock.py layout/leads.py $(LEAVES:%=build/layout/%.gds)
	@mkdir -p build/layout
	@rm -f $@ build/layout/ossel_core.mag $(LEAD_LIST) $(LEAD_FILE)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ossel_core.tcl > ossel_core.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: ossel_core wrote no GDS, see build/layout/ossel_core.log" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@
	@test -f $(LEAD_LIST) || { rm -f $@; echo "layout: ossel_core wrote no lead list $(LEAD_LIST), see build/layout/ossel_core.log" >&2; exit 1; }
	$(PYTHON) layout/leads.py $(LEAD_LIST) $(LEAD_FILE) || { rm -f $@; exit 1; }

# both cells draw from ossel_cell.tcl, and every script from common.tcl
build/layout/ossel_cell_end.gds build/layout/ossel_cell_inner.gds: layout/ossel_cell.tcl
$(LAYOUT_CELLS:%=build/layout/%.gds): layout/common.tcl

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: $* wrote no GDS, see build/layout/$*.log" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

layout-plot: build/layout/ossel_core.gds
	$(KLAYOUT_PYTHON) layout/plot_core.py $< doc/ossel_core_layout.png

nodes: setup layout
	signoff sim design/nodes.toml core_nodes --corner tt,slow,fast --samples 0
	signoff sim design/nodes_capacitance.toml core_nodes --corner tt,slow,fast --samples 0

schematic-runs: setup layout
	signoff sim design/schematic.toml pump_cells --corner tt,slow,fast --samples 0 --schematic
	signoff sim design/schematic.toml bias_margin --corner tt,slow,fast --samples 0 --schematic

lo-drive: setup layout
	signoff sim design/lo_drive.toml lo_drive --corner tt,slow,fast --samples 0

# the whole grids behind the lean fits of the model and trim benches
fits: setup layout model
	signoff sim design/fits.toml grid --corner tt,slow,fast --samples 0
	signoff sim design/fits.toml sweep --corner tt,slow,fast --samples 0
	signoff sim design/fits.toml trimgrid --corner slow,fast

# mix18 and match at tt with the core extracted for capacitance only and with wire resistance (the sign-off)
rc-compare: setup layout model
	@mkdir -p build/rc
	for bench in mix18 match; do \
	  python3 .ci/cpu.py run build/rc/cpu_c_$$bench -- signoff sim design/capacitance.toml $$bench --corner tt --samples 0 || exit 1; \
	  python3 .ci/cpu.py run build/rc/cpu_rc_$$bench -- signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	  echo "$$bench: CPU seconds with c $$(cat build/rc/cpu_c_$$bench), with rc $$(cat build/rc/cpu_rc_$$bench)"; \
	done

# the rf decks at tight and loose tolerances, at slow
tolerances: setup layout
	signoff sim design/tolerances.toml tolerances --corner slow --samples 0

# the behavioural model, compiled by OpenVAF for ngspice
model: build/model/ossel_mixer.osdi

build/model/ossel_mixer.osdi: model/ossel_mixer.va
	@mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# datasheet plots and tables and the README's results table from the last whole sign-off run and the LO drive run
datasheet: setup
	$(PYTHON) doc/datasheet.py build/signoff/ossel_mixer build/signoff/ossel_mixer_lo_drive.sim.lo_drive
