# mus2sdm: simulations through signoff, measurement tests with pytest

PYTHON ?= python3
CONFIG := signoff/mus2sdm.toml
CORNER ?= tt

.PHONY: top test bench signoff lock clean

# whole modulator at the typical corner: bitstream mean and VDDA current
top:
	signoff sim $(CONFIG) top_dc --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q

# one bench at one corner, e.g. make bench BENCH=ota1_ac CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
