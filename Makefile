# qclk: quadrature clock generator IP for SKY130. Targets:
#   make loop      set-up, then the main job: the whole transistor loop locking at 700 MHz at the
#                  typical corner (signoff sim of bench loop, about 50-60 minutes here; its
#                  stages shown as they pass), and its lock-transient plot in build/plots/
#   make test      set-up, then the tests of the project's own measurement code (pytest)
#   make signoff   the whole sign-off: signoff run on each configuration in signoff/
#   make release   the release bars: signoff run --release on each configuration in signoff/ (a
#                  whole sign-off of each, as long as CI's; not in CI), into build/signoff/release/;
#                  its verdict says what still stands in the way of a release
#   make layout    the ring's layout, build/gds/qclk_ring.gds, from layout/qclk_ring.py and the
#                  sizes in analog/qclk_ring.spice (never committed; every target that simulates
#                  the ring builds it first, since the benches run its extracted netlist)
#   make ring-layout-plot  the layout's picture, docs/plots/ring_layout.png (KLayout)
#   make ring-extracted  bench ring and bench ringcell at tt, on the schematic and on the
#                  extracted ring, into docs/tables/ring_extracted.md
#   make tables    gm/ID and delay tables simulated on the kit, into docs/tables/
#   make plots     tuning curves per band at each corner, the lock transient at tt, 700 MHz,
#                  and the phase-noise estimate by source at tt, from the last whole signoff
#                  run, into docs/plots/
#   make results   the README's table of results, from the last signoff run's report
#   make datasheet  docs/datasheet.md from the last whole sign-off's reports (signoff/qclk.toml's
#                  and the drawn ring's), the hand-written parts in docs/datasheet/ and the
#                  committed tables and plots (after make plots from the same sign-off)
#   make pump-table  bench model at tt, ss and ff, one at a time (4-6 minutes of one core each
#                  here, 2026-12-21), then the pump table from their block parameters into
#                  rtl/qclk_pump_table.svh and qclk_model/pump_table.json, whose provenance names
#                  this target, the checkout's commit and each run's time
#   make model     the loop model at the typical corner: block parameters simulated at tt, then
#                  bandwidth, phase margin, cold start and jitter (signoff sim of bench model)
#   make step-study  the ring's numerical jitter against ngspice's maximum time step, open loop
#                  at tt (why the loop bench steps at 20 ps), into docs/tables/step_jitter.md
#   make loop-margin  after make loop: bench loop's run length with the closed loop started 40 mV
#                  high (about 5 % slow) at tt, 700 MHz: does it still lock (not in CI), into
#                  docs/tables/loop_margin.md
#   make power-blocks  after make loop (or a whole sign-off, with POWER_FROM and POWER_INIT set to
#                  its run folder of bench loop at tt, 700 MHz and its spice/ folder): bench loop's
#                  closed loop at that preset with the core's supply split by block, one run of
#                  about 15-40 minutes of one core (not in CI), into docs/tables/power_blocks.md
#   make supply-step  after make loop (or a whole sign-off, with SUPPLY_FROM and SUPPLY_INIT set to
#                  its run folder of bench loop at tt, 700 MHz and its spice/ folder): bench loop's
#                  closed loop at that preset, locked, then its supply stepped from 1.80 to 1.75 V
#                  over 5 ns and run 150 reference cycles more: the peak phase excursion and the
#                  cycles to settle, one run of about 20 minutes of one core (not in CI), into
#                  docs/tables/supply_step.md
#   make logic     the logic bench: lint, synthesis and the cocotb cases of qclk_ctrl around the
#                  loop model (signoff sim of bench logic)
#   make reset     the Icarus reset test of qclk_ctrl (signoff sim of bench reset)
#   make quad      the output path's calibration on transistors at tt, 700 MHz, one run without
#                  mismatch (signoff sim of bench quad, about 3-4 minutes)
#   make quad-samples  bench quad under the locked rows' 8 mismatch samples at tt, 400 and 700 MHz
#                  (and each frequency without mismatch), six runs at a time: the sign-off's runs
#                  of it, outside the sign-off, with their table in docs/tables/quad_samples.md
#   make ring-start  the bias's start from the filter's power-up state in every band at tt, ss
#                  and ff (bench ring's start-up alone), into docs/tables/ring_start.md
#   make quad-pvt  bench quad without mismatch at tt, ss and ff, 400 and 700 MHz, six runs at
#                  once (the sign-off's runs of it, outside the sign-off); its table goes to
#                  docs/tables/quad_pvt.md
#   make quad-skew  bench quad without mismatch at the kit's skew corners sf and fs, each at 1.8 V
#                  and 25 C, 1.71 V and 105 C, 1.89 V and -20 C, 400 and 700 MHz (12 runs, six at a
#                  time; a study of the project's own on studies/quad_skew.toml, outside the
#                  sign-off; not in CI), into docs/tables/quad_skew.md
#   make det-pvt   bench det at tt, ss and ff, 400 and 700 MHz without mismatch (six runs, three
#                  at a time), into docs/tables/det.md
#   make det-check  bench quad at tt and ss, 700 MHz, without mismatch and under the rows' first
#                  mismatch sample at tt, then each run's six searches replayed with the IP's own
#                  detectors and comparators clocked at the logic's timing (studies/det_check.py,
#                  six sessions of about 2 us of the output path at a time; not in CI), into
#                  docs/tables/det_check.md
#   make quad-beyond  bench quad under 12 mismatch draws at ss and at ff, 400 and 700 MHz (48
#                  runs and a run without mismatch at each point, six at a time, beyond the rows' samples;
#                  not in CI), into docs/tables/quad_beyond.md
#   make conv-spread  the converters' duty and I-to-Q spacing before trim under 24 mismatch
#                  samples at tt, ss and ff, 400 and 700 MHz, and a run without mismatch at each
#                  (bench conv_spread on the output path's deck, 150 runs of 1-2 minutes, three at
#                  a time): not in CI; its table goes to docs/tables/conv_spread.md
#   make trim-sweep  after make conv-spread: every code of the crossing and delay trims at tt, ss
#                  and ff, 400 and 700 MHz without mismatch, and the crossing trims under 2
#                  mismatch samples at each corner at 700 MHz (bench trim_sweep, 15 runs of 10-40
#                  minutes, three at a time): reach against the spread, DNL and monotonicity, into
#                  docs/tables/trim_sweep.md; not in CI
#   make trim-settle  the trims' settling after code steps of 1, 8 and 16 at tt, ss and ff, 400
#                  and 700 MHz (bench trim_settle, 6 runs of 7-12 minutes, six at a time), into
#                  docs/tables/trim_settle.md; not in CI

PYTHON ?= python3
CONFIG := signoff/qclk.toml
RING_CONFIG := signoff/qclk_ring.toml
STAMP := build/.setup
# the ring's layout, built from its script and the sizes in its schematic (never committed); every
# bench that holds the ring simulates its extraction
GDS := build/gds/qclk_ring.gds

.PHONY: setup flicker-table layout release ring-layout-plot ring-extracted loop test signoff tables plots results datasheet step-study logic reset flow loop-margin power-blocks quad quad-samples quad-pvt quad-skew quad-beyond det-pvt det-check model conv-spread pump-table trim-sweep trim-settle supply-step

$(STAMP): requirements.txt .ci/setup
	bash .ci/setup
	mkdir -p build && touch $@

setup: $(STAMP)

$(GDS): layout/qclk_ring.py analog/qclk_ring.spice $(STAMP)
	$(PYTHON) layout/qclk_ring.py

layout: $(GDS)

# the layout's picture, drawn by KLayout from the built GDS
ring-layout-plot: $(GDS)
	$(PYTHON) layout/plot_ring.py $(GDS) docs/plots/ring_layout.png "make ring-layout-plot"

# bench ring and bench ringcell at tt on the schematic and on the extracted ring, each into a
# folder of its own, then the table of the two (scripts/ring_extracted_table.py)
RX_OUT := build/signoff/ring_extracted
ring-extracted: $(STAMP) $(GDS)
	signoff sim $(CONFIG) ring --corner tt --schematic --out $(RX_OUT)/ring_schematic; \
		s=$$?; [ $$s -le 1 ] || exit $$s
	signoff sim $(CONFIG) ring --corner tt --out $(RX_OUT)/ring_extracted; \
		s=$$?; [ $$s -le 1 ] || exit $$s
	signoff sim $(RING_CONFIG) ringcell --corner tt --schematic --out $(RX_OUT)/cell_schematic; \
		s=$$?; [ $$s -le 1 ] || exit $$s
	signoff sim $(RING_CONFIG) ringcell --corner tt --out $(RX_OUT)/cell_extracted; \
		s=$$?; [ $$s -le 1 ] || exit $$s
	signoff extract $(RING_CONFIG) qclk_ring
	$(PYTHON) scripts/ring_extracted_table.py $(RX_OUT) build/extracted/qclk_ring.spice \
		docs/tables/ring_extracted.md "make ring-extracted"

model: $(STAMP) $(GDS)
	signoff sim $(CONFIG) model --corner tt

# bench model at each corner, one at a time, each into a folder of its own (signoff sim empties
# its --out folder); then the table from the three runs' params.json. signoff sim exits 1 when a
# row is missed (the jitter rows are, signoff/pending), so only a higher status stops the loop;
# the table's step fails on a run that did not finish (its log without the bench's last figure).
PUMP_OUT := build/signoff/pump_table
pump-table: $(STAMP) $(GDS)
	for c in tt ss ff; do \
		signoff sim $(CONFIG) model --corner $$c --out $(PUMP_OUT)/$$c; \
		s=$$?; [ $$s -le 1 ] || exit $$s; \
	done
	$(PYTHON) -m qclk_model.pump_table --write --by "make pump-table" \
		--params $(foreach c,tt ss ff,$(PUMP_OUT)/$(c)/spec/model/$(c)/params.json)

# signoff sim prints a bench's output only when the bench ends, so the recipe follows the run
# folder's command.log while signoff sim runs (the bench's stages as they pass; the log stops
# when signoff sim ends, and Ctrl-C stops both), then prints signoff sim's own output and exits
# with its status. The plot goes to build/plots/ (docs/plots/ only through make plots).
LOOP_OUT := build/signoff/qclk.sim.loop
LOOP_LOG := $(LOOP_OUT)/spec/loop/tt_fout_mhz_700.0/command.log
loop: $(STAMP) $(GDS)
	@mkdir -p build/plots && touch build/.loop_start; start=$$(date +%s); \
	echo "signoff sim $(CONFIG) loop --corner tt --at fout_mhz=700 --out $(LOOP_OUT)"; \
	echo "(the bench's stages follow as they pass, from $(LOOP_LOG))"; \
	signoff sim $(CONFIG) loop --corner tt --at fout_mhz=700 --out $(LOOP_OUT) \
		> build/loop_sim.txt 2>&1 & pid=$$!; \
	trap 'kill $$pid 2>/dev/null; exit 130' INT TERM HUP; \
	fresh() { [ -n "$$(find $(LOOP_LOG) -newer build/.loop_start 2>/dev/null)" ]; }; \
	while kill -0 $$pid 2>/dev/null && ! fresh; do sleep 1; done; \
	if fresh; then tail -n +1 -f --pid=$$pid $(LOOP_LOG); fi; \
	wait $$pid; status=$$?; trap - INT TERM HUP; \
	echo "---- signoff sim's output ($$(( ($$(date +%s) - start) / 60 )) minutes):"; \
	cat build/loop_sim.txt; \
	[ $$status -eq 0 ] || { echo "make loop: signoff sim exited $$status"; exit $$status; }; \
	$(PYTHON) scripts/plot_lock.py $(LOOP_OUT)/spec build/plots/lock_tt_700.png

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) $(GDS)
	signoff run $(RING_CONFIG)
	signoff run $(CONFIG)

# The release bars on each configuration, as CI orders them (signoff/qclk.toml, then the drawn
# ring's), each into a folder of its own under build/signoff/release/ with signoff's output
# beside it (NAME.txt, printed when its run ends); both run whatever the first's verdict, and
# make exits with the first failing status. An open item (a row of signoff/pending that is not
# out of reach) fails here.
REL_OUT := build/signoff/release
release: $(STAMP) $(GDS)
	@mkdir -p $(REL_OUT); s=0; \
	for c in $(CONFIG) $(RING_CONFIG); do \
		n=$$(basename $$c .toml); \
		echo "signoff run -j 8 --release --out $(REL_OUT)/$$n $$c"; \
		signoff run -j 8 --release --out $(REL_OUT)/$$n $$c > $(REL_OUT)/$$n.txt 2>&1; \
		r=$$?; cat $(REL_OUT)/$$n.txt; [ $$s -ne 0 ] || s=$$r; \
	done; exit $$s

tables: $(STAMP)
	$(PYTHON) studies/tables.py

# the current sources' flicker table (docs/tables/flicker_tt.md); the runs read the .spiceinit
# that a sign-off run wrote (FLICKER_INIT, by default the last whole sign-off's)
FLICKER_INIT ?= build/signoff/qclk/spice
flicker-table: $(STAMP)
	$(PYTHON) studies/flicker.py --init $(FLICKER_INIT)

# plots from the last whole signoff run (make signoff): its run folders hold each bench's output
plots: $(STAMP)
	$(PYTHON) scripts/plot_tuning.py build/signoff/qclk/spec/ring docs/plots/tuning.png
	$(PYTHON) scripts/plot_lock.py build/signoff/qclk/spec/loop/tt_fout_mhz_700* docs/plots/lock_tt_700.png
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/qclk/spec/model/tt/jitter docs/plots/phase_noise.png \
		"estimate from .noise and simulated impulse sensitivities, bench model (make signoff)"

results:
	$(PYTHON) scripts/results_table.py build/signoff/qclk/report.json README.md

datasheet:
	$(PYTHON) scripts/datasheet.py --report build/signoff/qclk/report.json \
		--ring-report build/signoff/qclk_ring/report.json --out docs/datasheet.md

# the div bench at tt leaves the corner's header and the ring, bias, converter and divider cells
step-study: $(STAMP) $(GDS)
	signoff sim $(CONFIG) div --corner tt
	$(PYTHON) studies/step_study.py --from build/signoff/qclk.sim.div/spec/div/tt \
		--out docs/tables/step_jitter.md

# bench loop's run folder from make loop holds the corner's header and every cell
loop-margin: $(STAMP) $(GDS)
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/qclk.sim.loop/spice $(PYTHON) studies/loop_margin.py \
		--from build/signoff/qclk.sim.loop/spec/loop/tt_fout_mhz_700.0 --out docs/tables/loop_margin.md

# power by block from a run of bench loop: its header, cells and printed preset (studies/power_blocks.py)
POWER_FROM ?= build/signoff/qclk.sim.loop/spec/loop/tt_fout_mhz_700.0
POWER_INIT ?= build/signoff/qclk.sim.loop/spice
power-blocks: $(STAMP)
	SPICE_USERINIT_DIR=$(abspath $(POWER_INIT)) $(PYTHON) studies/power_blocks.py \
		--from $(POWER_FROM) --out docs/tables/power_blocks.md

# the loop's response to a supply step from a run of bench loop: its header, cells and printed
# preset and settling (studies/supply_step.py)
SUPPLY_FROM ?= build/signoff/qclk.sim.loop/spec/loop/tt_fout_mhz_700.0
SUPPLY_INIT ?= build/signoff/qclk.sim.loop/spice
supply-step: $(STAMP)
	SPICE_USERINIT_DIR=$(abspath $(SUPPLY_INIT)) $(PYTHON) studies/supply_step.py \
		--from $(SUPPLY_FROM) --out docs/tables/supply_step.md

logic: $(STAMP)
	signoff sim $(CONFIG) logic

reset: $(STAMP)
	signoff sim $(CONFIG) reset

# the logic's place and route on the stock OpenROAD flow (bench flow; flow/run.py)
flow: $(STAMP)
	signoff sim $(CONFIG) flow

# the output path's calibration on transistors at tt, 700 MHz (bench quad)
quad: $(STAMP) $(GDS)
	signoff sim $(CONFIG) quad --corner tt --at fout_mhz=700 --samples 0 -j 1

# the locked rows' mismatch samples at tt (16 runs, and the two without mismatch); six at a time.
# The table is written whatever the rows' verdict (failures are recorded too); make then exits
# with signoff sim's status.
quad-samples: $(STAMP) $(GDS)
	signoff sim $(CONFIG) quad --corner tt --samples 8 -j 6 --out build/signoff/quad_mc; \
	status=$$?; \
	$(PYTHON) scripts/quad_samples_table.py build/signoff/quad_mc/spec/quad docs/tables/quad_samples.md quad-samples \
		"Extracted ring, other blocks schematic, bench quad (make quad-samples), tt, the locked rows' 8 mismatch samples and a run without mismatch at each frequency." || exit 1; \
	exit $$status

# the rows' corners without mismatch: tt, ss and ff at 400 and 700 MHz, six runs at once.
# As quad-samples, the table is written whatever the verdict; make exits with signoff sim's status.
quad-pvt: $(STAMP) $(GDS)
	signoff sim $(CONFIG) quad --corner tt,ss,ff --at fout_mhz=400,700 --samples 0 -j 6 --out build/signoff/quad_pvt; \
	status=$$?; \
	$(PYTHON) scripts/quad_samples_table.py build/signoff/quad_pvt/spec/quad docs/tables/quad_pvt.md quad-pvt \
		"Extracted ring, other blocks schematic, bench quad (make quad-pvt), tt, ss and ff without mismatch at 400 and 700 MHz, six runs at a time." || exit 1; \
	exit $$status

# the kit's skew corners sf and fs without mismatch (studies/quad_skew.toml, a configuration of the
# project's own outside signoff/, with the limits of the sign-off's quadrature and duty rows):
# each at three supplies and temperatures, 400 and 700 MHz, 12 runs, six at a time. As quad-pvt,
# the table is written whatever the verdict (a failed run and a figure outside the limits are
# listed); make exits with signoff sim's status.
SKEW_CONFIG := studies/quad_skew.toml
quad-skew: $(STAMP) $(GDS)
	signoff sim $(SKEW_CONFIG) quad --at fout_mhz=400,700 --samples 0 -j 6 --out build/signoff/quad_skew; \
	status=$$?; \
	$(PYTHON) scripts/quad_samples_table.py build/signoff/quad_skew/spec/quad docs/tables/quad_skew.md quad-skew \
		"Extracted ring, other blocks schematic, bench quad (make quad-skew: signoff sim studies/quad_skew.toml quad --at fout_mhz=400,700 --samples 0 -j 6), the kit's skew corners sf and fs, each at 1.8 V and 25 C, 1.71 V and 105 C, 1.89 V and -20 C (res and cap nominal; the corner's name gives its supply and temperature), without mismatch at 400 and 700 MHz, six runs at a time." || exit 1; \
	exit $$status

# beyond the rows' samples: 12 mismatch draws at ss and at ff, 400 and 700 MHz (48 runs, and signoff
# sim's run without mismatch at each of the four points, six at a time, leaving two of the eight
# cores to other work; not in CI). As quad-samples, the table is written whatever the verdict (failures are
# recorded too); make exits with signoff sim's status.
quad-beyond: $(STAMP) $(GDS)
	signoff sim $(CONFIG) quad --corner ss,ff --at fout_mhz=400,700 --samples 12 -j 6 --out build/signoff/quad_beyond; \
	status=$$?; \
	$(PYTHON) scripts/quad_samples_table.py build/signoff/quad_beyond/spec/quad docs/tables/quad_beyond.md quad-beyond \
		"Extracted ring, other blocks schematic, bench quad (make quad-beyond), ss and ff under 12 mismatch draws each at 400 and 700 MHz, six runs at a time." || exit 1; \
	exit $$status

# bench det at every corner, 400 and 700 MHz, without mismatch (the sign-off's runs of it,
# outside the sign-off; six runs, three at a time), into docs/tables/det.md; under mismatch the
# same measurement runs inside bench quad (make quad-samples' table). As above, the table is
# written whatever the verdict and make exits with signoff sim's status.
det-pvt: $(STAMP)
	signoff sim $(CONFIG) det --corner tt,ss,ff --at fout_mhz=400,700 --samples 0 -j 3 --out build/signoff/det_pvt; \
	status=$$?; \
	$(PYTHON) scripts/det_table.py docs/tables/det.md build/signoff/det_pvt/spec/det \
		"make det-pvt: signoff sim signoff/qclk.toml det --corner tt,ss,ff --at fout_mhz=400,700 --samples 0 -j 3" || exit 1; \
	exit $$status

# The IP's own detectors against bench quad's decisions: bench quad at tt, 700 MHz (without
# mismatch and under samples 1 and 2: signoff sim takes two samples at least), at ss, 700 MHz,
# and at the kit's sf corner, 1.8 V, 25 C, 700 MHz (studies/quad_skew.toml), the five runs at
# once; then each case's six searches replayed side by side (studies/det_check.py: the end code
# and one code either side, each held for the logic's 8 comparator clocks), the cases one after
# another: tt, ss, tt sample 1, sf. signoff sim exits 1 when a row
# is missed (the residual rows are, signoff/pending), so only a higher status stops the target;
# a case whose sessions fail stops it before the table (their session.txt says why). A session
# holds about 2 GB over its 97 000 time points (about 21 kB a point, as much as the deck's 3 341
# unknowns would take, its .save line notwithstanding): twelve at once ran out of this machine's
# 24 GB (the kernel stopped one session), six fit.
DET_CHECK := build/signoff/det_check
det-check: $(STAMP) $(GDS)
	signoff sim $(CONFIG) quad --corner tt --at fout_mhz=700 --samples 2 -j 3 --out $(DET_CHECK)/quad_tt & p1=$$!; \
	signoff sim $(CONFIG) quad --corner ss --at fout_mhz=700 --samples 0 -j 1 --out $(DET_CHECK)/quad_ss & p2=$$!; \
	signoff sim $(SKEW_CONFIG) quad --corner sf_1v80_25c --at fout_mhz=700 --samples 0 -j 1 --out $(DET_CHECK)/quad_sf & p3=$$!; \
	wait $$p1; s1=$$?; wait $$p2; s2=$$?; wait $$p3; s3=$$?; \
	[ $$s1 -le 1 ] && [ $$s2 -le 1 ] && [ $$s3 -le 1 ] || exit 2; \
	for c in quad_tt/spec/quad/tt_fout_mhz_700.0 quad_ss/spec/quad/ss_fout_mhz_700.0 \
		quad_tt/spec/quad/tt_fout_mhz_700.0_sample_1 quad_sf/spec/quad/sf_1v80_25c_fout_mhz_700.0; do \
		$(PYTHON) studies/det_check.py run $(DET_CHECK)/$$c --out $(DET_CHECK)/$$(basename $$c) --jobs 6 || exit 1; \
	done; \
	$(PYTHON) studies/det_check.py table $(DET_CHECK)/tt_fout_mhz_700.0 $(DET_CHECK)/ss_fout_mhz_700.0 \
		$(DET_CHECK)/tt_fout_mhz_700.0_sample_1 $(DET_CHECK)/sf_1v80_25c_fout_mhz_700.0 --out docs/tables/det_check.md \
		--how "The runs: make det-check (bench quad's five runs at once: tt and ss from signoff/qclk.toml, the kit's sf corner at 1.8 V, 25 C from studies/quad_skew.toml; then each case's six searches side by side)."

# the converters before trim: 24 mismatch samples and a run without mismatch at tt, ss and ff,
# 400 and 700 MHz (150 runs of 1-2 minutes, three at a time); not in CI. The table is written
# whatever the verdict (a failed run is listed); make exits with signoff sim's status.
conv-spread: $(STAMP) $(GDS)
	signoff sim $(CONFIG) conv_spread --corner tt,ss,ff --at fout_mhz=400,700 --samples 24 -j 3 --out build/signoff/conv_spread; \
	status=$$?; \
	$(PYTHON) scripts/conv_spread_table.py build/signoff/conv_spread/spec/conv_spread docs/tables/conv_spread.md \
		"make conv-spread: signoff sim signoff/qclk.toml conv_spread --corner tt,ss,ff --at fout_mhz=400,700 --samples 24 -j 3" || exit 1; \
	exit $$status

# the trims code by code (bench trim_sweep): both trims at every corner and frequency without
# mismatch, then the crossing trims (SIGNOFF_SWEEP=xt) under 2 mismatch samples at each corner
# at 700 MHz, the two parts at once, four runs each (eight at a time); the table reads make
# conv-spread's runs for the need. As above, the table is written whatever the verdict and make
# exits with the first failing signoff sim's status.
trim-sweep: $(STAMP) $(GDS)
	signoff sim $(CONFIG) trim_sweep --corner tt,ss,ff --at fout_mhz=400,700 --samples 0 -j 4 --out build/signoff/trim_sweep & p1=$$!; \
	SIGNOFF_SWEEP=xt signoff sim $(CONFIG) trim_sweep --corner tt,ss,ff --at fout_mhz=700 --samples 2 -j 4 --out build/signoff/trim_sweep_mc & p2=$$!; \
	wait $$p1; s1=$$?; wait $$p2; s2=$$?; \
	$(PYTHON) scripts/trim_tables.py sweep --spread build/signoff/conv_spread/spec/conv_spread \
		--out docs/tables/trim_sweep.md --how "make trim-sweep (after make conv-spread; its two parts at once, four runs each)" \
		build/signoff/trim_sweep/spec/trim_sweep build/signoff/trim_sweep_mc/spec/trim_sweep || exit 1; \
	[ $$s1 -eq 0 ] || exit $$s1; exit $$s2

# the trims' settling after a code step (bench trim_settle) at every corner and frequency
trim-settle: $(STAMP) $(GDS)
	signoff sim $(CONFIG) trim_settle --corner tt,ss,ff --at fout_mhz=400,700 --samples 0 -j 6 --out build/signoff/trim_settle; \
	status=$$?; \
	$(PYTHON) scripts/trim_tables.py settle --out docs/tables/trim_settle.md --how "make trim-settle (run six at a time)" \
		build/signoff/trim_settle/spec/trim_settle || exit 1; \
	exit $$status

# The bias's start from the filter's power-up state (vctrl and its C1 plate at vdd, the preset
# on) in every band at tt, ss and ff: bench ring's start-up alone (its parameter start_study),
# the three corners at once (8 runs of 1 us a corner, about 4 minutes of one core each here);
# not in CI. The table goes to docs/tables/ring_start.md. signoff sim judges every row of bench
# ring, whose other figures the study does not print, so its exit status is not make's: the
# table's is, and the table fails where a corner's run folder or a band's figures are missing (a
# failed band is listed with its reason only where the bench printed one).
.PHONY: ring-start
ring-start: $(STAMP) $(GDS)
	-signoff sim $(CONFIG) ring --corner tt,ss,ff --at start_study=1 -j 3 --out build/signoff/ring_start
	$(PYTHON) benches/ring.py --start-table build/signoff/ring_start/spec/ring docs/tables/ring_start.md \
		"The runs: make ring-start (the three corners at once)."
