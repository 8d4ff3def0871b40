# mus2sdm: layout, simulations through signoff, measurement tests with pytest

PYTHON ?= python3
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/mus2sdm.toml
CORNER ?= tt

.PHONY: top test layout bench model drift_default decim flow signoff crossings plots datasheet lock clean

# whole modulator at the typical corner: bitstream mean and VDDA current
top: layout
	signoff sim $(CONFIG) top_dc --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q

# drawn cells, by Magic into build/layout
layout: build/layout/integ1.gds build/layout/integ2.gds build/layout/ota2.gds build/layout/comparator.gds

build/layout/integ1.gds: layout/integ1.tcl layout/ota1.tcl layout/draw.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integ1.tcl > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }
	test -s build/layout/integ1.gds && test -s build/layout/ota1.gds

build/layout/integ2.gds: layout/integ2.tcl layout/ota2.tcl layout/draw.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integ2.tcl > build/layout_integ2.log 2>&1 \
		|| { tail -20 build/layout_integ2.log; exit 1; }
	test -s build/layout/integ2.gds

build/layout/ota2.gds: layout/ota2_gds.tcl layout/ota2.tcl layout/draw.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ota2_gds.tcl > build/layout_ota2.log 2>&1 \
		|| { tail -20 build/layout_ota2.log; exit 1; }
	test -s build/layout/ota2.gds

build/layout/comparator.gds: layout/comparator.tcl layout/draw.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comparator.tcl > build/comparator_layout.log 2>&1 \
		|| { tail -20 build/comparator_layout.log; exit 1; }
	test -s build/layout/comparator.gds

# one bench at one corner, e.g. make bench BENCH=ota1_ac CORNER=ss_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the model's benches at one corner, e.g. make model CORNER=ss_cold
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	signoff sim $(CONFIG) model_offset --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) model_match --corner $(CORNER)
	signoff sim $(CONFIG) model_match_chop --corner tt

# the calibrated drift with CHOP low, which no row judges (model_drift judges
# it with CHOP high), over the 10 mismatch samples of model_drift's row
drift_default: layout
	signoff sim $(CONFIG) model_drift_default --corner $(CORNER) --samples 10

# decimator testbench and reset test in Icarus
decim:
	signoff sim $(CONFIG) decim_bench --corner tt
	signoff sim $(CONFIG) decim_reset --corner tt

# decimator through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run.py

signoff: layout
	signoff run signoff/integ1.toml
	signoff run signoff/integ2.toml
	signoff run signoff/comparator.toml
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges
crossings: layout
	mkdir -p build
	signoff run crossings/crossings.toml -v 2>&1 | tee build/crossings.log

# datasheet plots from the last sign-off run, and the layout pictures
plots: layout
	$(PYTHON) doc/plots/datasheet.py build/signoff/mus2sdm/spec doc/plots
	for cell in integ1 integ2 ota2 comparator; do \
		$(PYTHON_KLAYOUT) doc/plots/layout_png.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

lock:
	signoff lock

clean:
	rm -rf build
