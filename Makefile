# Texel-Gain: build nothing (the cells are hand-written SPICE), simulate and judge.
#   make demo    the whole macro at typical (tt, 1.8 V, 27 C): gain for every code, as a table
#   make check   the test command: Python tests, then `signoff run`, then the pending list
#   make test    the Python tests alone
#   make sim BENCH=ac CORNER=tt   one bench at one corner while designing
#   make placement   the array's centroid errors and gradient DNL from its placement table
PYTHON ?= python3
CONFIG := signoff/texel_gain.toml
BENCH ?= ac
CORNER ?= tt

.PHONY: demo check test sim pending placement clean

demo:
	signoff sim $(CONFIG) dnl --corner tt
	$(PYTHON) -m tg.demo build/signoff/texel_gain.sim.dnl/spec/dnl/tt/dnl_gain.txt

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

placement:
	$(PYTHON) -m tg.placement layout/tg_dac_placement.txt

clean:
	rm -rf build
