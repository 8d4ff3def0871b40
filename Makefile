# mus2sdm: layout, simulations through signoff, measurement tests with pytest

PYTHON ?= python3
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/mus2sdm.toml
CORNER ?= tt

.PHONY: top test layout bench signoff crossings plots lock clean

# whole modulator at the typical corner: bitstream mean and VDDA current
top: layout
	signoff sim $(CONFIG) top_dc --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q

# first integrator and its op-amp, drawn by Magic into build/layout
layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.tcl layout/ota1.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integ1.tcl > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }
	test -s build/layout/integ1.gds && test -s build/layout/ota1.gds

# one bench at one corner, e.g. make bench BENCH=ota1_ac CORNER=ss_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: layout
	signoff run signoff/integ1.toml
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges
crossings: layout
	mkdir -p build
	signoff run crossings/crossings.toml -v 2>&1 | tee build/crossings.log

# layout picture for the datasheet
plots: layout
	$(PYTHON_KLAYOUT) doc/plots/layout_png.py build/layout/integ1.gds doc/plots/integ1_layout.png

lock:
	signoff lock

clean:
	rm -rf build
