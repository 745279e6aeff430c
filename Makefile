CONFIG  ?= signoff/wurtx.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := vco mmd outbuf settle loop transfer model logic pump_offset pump_spur startup coil bias pfd chargepump pump_charge pump_dead_zone div2 monitor_div behavioural noise

.PHONY: all deps cosim test main readme plots model_params $(BENCHES) clean

all: cosim

# SET-UP
deps:
	bash scripts/install_deps.sh

cosim:
	bash scripts/build_cosim.sh build/cosim

# ONE BENCH AT ONE CORNER
$(BENCHES): cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# SIGN-OFF AND TESTS
test: cosim
	$(PYTHON) -m pytest -q tests
	@signoff run $(CONFIG); status=$$?; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

main: deps cosim
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/results_table.py --values build/signoff/wurtx.sim.loop/spec/values.csv --print

readme:
	$(PYTHON) scripts/results_table.py

# LOGIC BENCH TABLES
model_params:
	signoff sim $(CONFIG) vco --corner tt,ss_hot,ff_cold -j 2
	$(PYTHON) scripts/model_params.py --runs build/signoff/wurtx.sim.vco

plots:
	$(PYTHON) scripts/plot_tuning.py build/signoff/wurtx.sim.vco/spec/vco/tt doc/plots/vco_tuning_tt.png
	$(PYTHON) scripts/plot_lock.py build/signoff/wurtx.sim.settle/spec/settle/tt doc/plots/lock_transient_tt.png \
	    --title "Settling run at tt from a 100 ps phase error: PFD, pump, filter and bias as transistors (schematic), oscillator and dividers fitted to the bench's own oscillator runs"
	$(PYTHON) scripts/plot_charge.py build/signoff/wurtx.sim.pump_charge/spec/pump_charge/tt doc/plots/charge_curve_tt.png \
	    --curve charge_curve_full.csv --title "Charge per phase step into the loop filter at tt, late charge included (pump_charge bench with WURTX_PUMP_CHARGE=fine): bias, PFD, pump and filter as transistors (schematic)"

clean:
	rm -rf build
