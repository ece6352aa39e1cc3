# qclk: quadrature clock generator IP for SKY130. Targets:
#   make loop      set-up, then the main job: the whole transistor loop locking at 700 MHz at the
#                  typical corner (signoff sim of bench loop), and its lock-transient plot
#   make test      set-up, then the tests of the project's own measurement code (pytest)
#   make signoff   the whole sign-off: signoff run on each configuration in signoff/
#   make tables    gm/ID and delay tables simulated on the kit, into docs/tables/
#   make plots     tuning curves per band at each corner, and the lock transient at tt, 700 MHz,
#                  from the last whole signoff run, into docs/plots/
#   make results   the README's table of results, from the last signoff run's report
#   make step-study  the ring's numerical jitter against ngspice's maximum time step, open loop
#                  at tt (why the loop bench steps at 20 ps), into docs/tables/step_jitter.md

PYTHON ?= python3
CONFIG := signoff/qclk.toml
STAMP := build/.setup

.PHONY: setup loop test signoff tables plots results step-study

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

# plots from the last whole signoff run (make signoff): its run folders hold each bench's output
plots: $(STAMP)
	$(PYTHON) scripts/plot_tuning.py build/signoff/qclk/spec/ring docs/plots/tuning.png
	$(PYTHON) scripts/plot_lock.py build/signoff/qclk/spec/loop/tt_fout_mhz_700 docs/plots/lock_tt_700.png

results:
	$(PYTHON) scripts/results_table.py build/signoff/qclk/report.json README.md

# the div bench at tt leaves the corner's header and the ring, bias, converter and divider cells
step-study: $(STAMP)
	signoff sim $(CONFIG) div --corner tt
	$(PYTHON) benches/step_study.py --from build/signoff/qclk.sim.div/spec/div/tt \
		--out docs/tables/step_jitter.md
