# Texel-Gain: build nothing (the cells are hand-written SPICE), simulate and judge.
#   make demo    the whole macro at typical (tt, 1.8 V, 27 C): gain for every code, as a table
#   make check   the test command: Python tests, then `signoff run`, then the pending list
#   make test    the Python tests alone
#   make sim BENCH=ac CORNER=tt   one bench at one corner while designing
#   make placement   the array's centroid errors and gradient DNL from its placement table
#   make crossings   the short benches once at each crossing of crossings/texel_gain.toml (outside CI)
PYTHON ?= python3
CONFIG := signoff/texel_gain.toml
BENCH ?= ac
CORNER ?= tt
CROSSINGS := ss_cold_high_vdd,ss_cold_low_r,ff_hot_low_high_r,ff_cold,ff_cold_low_high_r

.PHONY: demo check test sim pending placement crossings clean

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

# two simulations at once; the long function bench runs at one crossing only
crossings:
	signoff sim -j 2 crossings/texel_gain.toml ac trim thd noise power --corner $(CROSSINGS) --samples 0 --out build/crossings/short
	signoff sim -j 2 crossings/texel_gain.toml function --corner ss_cold_low_r --samples 0 --out build/crossings/function

clean:
	rm -rf build
