# qclk: quadrature clock generator IP for SKY130. Targets:
#   make loop      set-up, then the main job: the whole transistor loop locking at 700 MHz at the
#                  typical corner (signoff sim of bench loop), and its lock-transient plot
#   make test      set-up, then the tests of the project's own measurement code (pytest)
#   make signoff   the whole sign-off: signoff run on each configuration in signoff/
#   make tables    gm/ID and delay tables simulated on the kit, into docs/tables/
#   make plots     tuning curves per band at each corner, and the lock transient, into docs/plots/
#   make results   the README's table of results, from the last signoff run's report

PYTHON ?= python3
CONFIG := signoff/qclk.toml
STAMP := build/.setup

.PHONY: setup loop test signoff tables plots results tuning-plots lock-plot

$(STAMP): requirements.txt .ci/setup
	bash .ci/setup
	mkdir -p build && touch $@

setup: $(STAMP)

loop: $(STAMP)
	signoff sim $(CONFIG) loop --corner tt --at fout_mhz=700
	$(PYTHON) scripts/plot_lock.py build/signoff/qclk.sim.loop/spec docs/plots/lock_tt_700.png

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

tables: $(STAMP)
	$(PYTHON) benches/tables.py

tuning-plots: $(STAMP)
	for c in tt ss ff; do \
	  signoff sim $(CONFIG) ring --corner $$c || exit 1; \
	  rm -rf build/tuning/$$c; mkdir -p build/tuning/$$c; \
	  cp -r build/signoff/qclk.sim.ring/spec/ring/$$c/. build/tuning/$$c/; \
	done
	$(PYTHON) scripts/plot_tuning.py build/tuning docs/plots/tuning.png

lock-plot: loop

plots: tuning-plots lock-plot

results:
	$(PYTHON) scripts/results_table.py build/signoff/qclk/report.json README.md
