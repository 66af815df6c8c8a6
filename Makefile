# velvet-pump: build, simulate and sign off.
#   make sim    the main job at the typical corner: the whole IP from cold through both
#               ranges (bench function_modes), with its plot in docs/plots/
#   make test   the product code's tests, then the whole sign-off run on 8 workers: the IP
#               (signoff/velvet_pump.toml) and the pump core alone (signoff/vp_pump_core.toml)
#   make model-test  the behavioural model's tests alone (Icarus; tests/test_model*.py)
#   make pending  print the open items (signoff/pending)
#   make sweeps the datasheet's sweeps, too long for CI: transistor points (two runs at a
#               time, about 90 minutes), model curves from the model bench's parameters, plots
#   make layout the pump core's GDS (build/gds/, not committed) and its picture in docs/plots/
SHELL := /bin/bash
CONFIG := signoff/velvet_pump.toml
CORE_CONFIG := signoff/vp_pump_core.toml
JOBS ?= 8
PYTHON ?= python3

.PHONY: all sim test pytest model-test signoff lock pending clean review sweeps sweeps-plots

all: test

# the IP's configuration simulates the drawn core's extracted netlist: the GDS first
sim: gds
	signoff sim $(CONFIG) function_modes --corner tt
	$(PYTHON) tools/plot_modes.py build/signoff/velvet_pump.sim.function_modes/spec/function_modes/tt/modes.dat docs/plots/function_modes_tt.png

.PHONY: layout gds
KLAYOUT_RUN := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz
# the GDS alone, for the sign-off run (CI leaves the committed picture as it is): the core,
# and one stage alone for its own LVS (signoff/vp_pump_core.toml)
gds:
	mkdir -p build/gds
	$(KLAYOUT_RUN) -r layout/vp_pump_core.py
	$(KLAYOUT_RUN) -rd top=vp_stage -r layout/vp_pump_core.py
layout:
	mkdir -p build/gds
	$(KLAYOUT_RUN) -rd png=docs/plots/vp_pump_core.png -r layout/vp_pump_core.py

pytest:
	$(PYTHON) -m pytest -q tests

model-test:
	$(PYTHON) -m pytest -q tests/test_model_sv.py tests/test_model.py

lock:
	signoff lock

# The pump core's configuration runs beside the IP's (it needs two workers for a few
# minutes); its output is printed once both are done, and the last line is the IP's verdict.
signoff: lock gds
	signoff run $(CORE_CONFIG) -j 2 > build/signoff-core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff-ip.log; ip=$${PIPESTATUS[0]}; \
	wait $$core; core_rc=$$?; \
	echo "== signoff run $(CORE_CONFIG) (beside the IP's run), exit $$core_rc =="; \
	cat build/signoff-core.log; \
	echo "== verdicts: $(CORE_CONFIG), then $(CONFIG) =="; \
	tail -n 1 build/signoff-core.log; tail -n 1 build/signoff-ip.log; \
	exit $$(( ip != 0 || core_rc != 0 ))

test: pytest pending signoff

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

clean:
	rm -rf build

# The design review's own figures (docs/review.md), at the typical corner; not part of CI.
review:
	signoff sim review/review.toml review_parallel --corner tt --at vdd=0.5
	signoff sim review/review.toml review_coldstart --corner tt --at vdd=0.3
	signoff sim review/review.toml review_range1 --corner tt --at vdd=0.3
	signoff sim review/review.toml review_change --corner tt --at vdd=0.5
	signoff sim review/review.toml review_clkdrv --corner tt --at vdd=0.3
	signoff sim review/review.toml review_core_series --corner ss_cold --at vdd=0.3
	signoff sim review/review.toml review_mon_codes --corner tt

# The datasheet's sweeps (docs/datasheet.md, section Sweeps; docs/plots/sweep_*.png): the transistor points
# (tools/sweeps.py's POINTS, build/sweeps/NAME), the model's dense curves from the model
# bench's parameter file at tt (MODEL_PARAMS), then the plots. Not part of CI.
MODEL_PARAMS ?= build/sweeps/model_tt/spec/model/tt_vdd_0.3/model.params
sweeps: gds
	$(PYTHON) tools/sweeps.py runs
	$(MAKE) sweeps-plots
# the curves and plots again from the runs already in build/sweeps
sweeps-plots:
	$(PYTHON) tools/sweeps.py collect
	$(PYTHON) tools/sweeps.py model $(MODEL_PARAMS)
	$(PYTHON) tools/sweeps.py plots
