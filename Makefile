# qclk: quadrature clock generator IP for SKY130. Targets:
#   make loop      set-up, then the main job: the whole transistor loop locking at 700 MHz at the
#                  typical corner (signoff sim of bench loop), and its lock-transient plot
#   make test      set-up, then the tests of the project's own measurement code (pytest)
#   make signoff   the whole sign-off: signoff run on each configuration in signoff/
#   make tables    gm/ID and delay tables simulated on the kit, into docs/tables/
#   make plots     tuning curves per band at each corner, the lock transient at tt, 700 MHz,
#                  and the phase-noise estimate by source at tt, from the last whole signoff
#                  run, into docs/plots/
#   make results   the README's table of results, from the last signoff run's report
#   make model     the loop model at the typical corner: block parameters simulated at tt, then
#                  bandwidth, phase margin, cold start and jitter (signoff sim of bench model)
#   make step-study  the ring's numerical jitter against ngspice's maximum time step, open loop
#                  at tt (why the loop bench steps at 20 ps), into docs/tables/step_jitter.md
#   make loop-margin  after make loop: bench loop's run length with the closed loop started 40 mV
#                  high (about 5 % slow) at tt, 700 MHz: does it still lock (not in CI), into
#                  docs/tables/loop_margin.md
#   make logic     the logic bench: lint, synthesis and the cocotb cases of qclk_ctrl around the
#                  loop model (signoff sim of bench logic)
#   make reset     the Icarus reset test of qclk_ctrl (signoff sim of bench reset)
#   make quad      the output path's calibration on transistors at tt, 700 MHz, one run without
#                  mismatch (bench quad, from signoff/study/qclk_study.toml: not in CI, see
#                  signoff/pending)
#   make quad-samples  bench quad under the locked rows' 8 mismatch samples at tt, 400 and 700 MHz
#                  (and each frequency without mismatch), six runs at a time: about 100 minutes
#                  here, not in CI; its table goes to docs/tables/quad_samples.md
#   make quad-pvt  bench quad without mismatch at tt, ss and ff, 400 and 700 MHz, six runs at
#                  once (about 30 minutes here): not in CI; its table goes to
#                  docs/tables/quad_pvt.md

PYTHON ?= python3
CONFIG := signoff/qclk.toml
STAMP := build/.setup

.PHONY: setup loop test signoff tables plots results step-study logic reset loop-margin quad quad-samples quad-pvt model

$(STAMP): requirements.txt .ci/setup
	bash .ci/setup
	mkdir -p build && touch $@

setup: $(STAMP)

model: $(STAMP)
	signoff sim $(CONFIG) model --corner tt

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
	$(PYTHON) scripts/plot_lock.py build/signoff/qclk/spec/loop/tt_fout_mhz_700* docs/plots/lock_tt_700.png
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/qclk/spec/model/tt/jitter docs/plots/phase_noise.png \
		"estimate from .noise and simulated impulse sensitivities, bench model (make signoff)"

results:
	$(PYTHON) scripts/results_table.py build/signoff/qclk/report.json README.md

# the div bench at tt leaves the corner's header and the ring, bias, converter and divider cells
step-study: $(STAMP)
	signoff sim $(CONFIG) div --corner tt
	$(PYTHON) benches/step_study.py --from build/signoff/qclk.sim.div/spec/div/tt \
		--out docs/tables/step_jitter.md

# bench loop's run folder from make loop holds the corner's header and every cell
loop-margin: $(STAMP)
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/qclk.sim.loop/spice $(PYTHON) benches/loop_margin.py \
		--from build/signoff/qclk.sim.loop/spec/loop/tt_fout_mhz_700.0 --out docs/tables/loop_margin.md

logic: $(STAMP)
	signoff sim $(CONFIG) logic

reset: $(STAMP)
	signoff sim $(CONFIG) reset

# the output path's calibration on transistors at tt, 700 MHz (bench quad, from its own study
# configuration: the bench is not in CI's sign-off, see signoff/study/qclk_study.toml)
quad: $(STAMP)
	signoff sim signoff/study/qclk_study.toml quad --corner tt --at fout_mhz=700 --samples 0 -j 1

# the locked rows' mismatch samples at tt (16 runs, and the two without mismatch); six at a time.
# The table is written whatever the rows' verdict (failures are recorded too); make then exits
# with signoff sim's status.
quad-samples: $(STAMP)
	signoff sim signoff/study/qclk_study.toml quad --corner tt --samples 8 -j 6 --out build/signoff/quad_mc; \
	status=$$?; \
	$(PYTHON) scripts/quad_samples_table.py build/signoff/quad_mc/spec/quad docs/tables/quad_samples.md \
		"Schematic transistors, bench quad (make quad-samples), tt, the locked rows' 8 mismatch samples and a run without mismatch at each frequency." || exit 1; \
	exit $$status

# the rows' corners without mismatch: tt, ss and ff at 400 and 700 MHz, six runs at once.
# As quad-samples, the table is written whatever the verdict; make exits with signoff sim's status.
quad-pvt: $(STAMP)
	signoff sim signoff/study/qclk_study.toml quad --corner tt,ss,ff --at fout_mhz=400,700 --samples 0 -j 6 --out build/signoff/quad_pvt; \
	status=$$?; \
	$(PYTHON) scripts/quad_samples_table.py build/signoff/quad_pvt/spec/quad docs/tables/quad_pvt.md \
		"Schematic transistors, bench quad (make quad-pvt), tt, ss and ff without mismatch at 400 and 700 MHz, six runs at a time." || exit 1; \
	exit $$status
