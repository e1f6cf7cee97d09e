# jalon-energy build and verification targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tones
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: setup tables sim bench test ci layout layout-png clean crossings mismatch-asymmetry mismatch-transfer mismatch-offset pedestal-budget records cost robustness compare datasheet

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "the IHP SG13G2 kit is missing under PDK_ROOT"; exit 1; }
	@touch $@

setup: build/.setup

tables: setup
	$(PYTHON) -m energy.tables

# the main job: the three-tone bench of the whole unit at the typical corner, with a line a minute
# while ngspice runs, since signoff prints the figures only at the end
sim: setup layout
	@echo "tones at tt: 18.5 ms of the whole unit on one core"
	@$(SIGNOFF) sim signoff/energy.toml tones --corner tt & job=$$!; start=$$(date +%s); \
	while kill -0 $$job 2>/dev/null; do \
		sleep 60; kill -0 $$job 2>/dev/null && echo "tones at tt: running for $$(( ($$(date +%s) - start) / 60 )) min"; \
	done; wait $$job

# any one bench at one corner, e.g. make bench BENCH=delay CORNER=slow_cold
bench: setup layout
	$(SIGNOFF) sim signoff/energy.toml $(BENCH) --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

ci: tables layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# each block's shortest bench at the corner crossings, outside CI, leaving its table in doc/results
crossings: setup
	$(PYTHON) -m energy.crossings

# mismatch runs too long for CI, each leaving its table in doc/results, also when an aim is missed;
# the target still fails then
MISMATCH = signoff/long/mismatch.toml

mismatch-asymmetry: setup
	$(SIGNOFF) sim $(MISMATCH) asymmetry --corner tt --samples 30 -j $(JOBS); status=$$?; \
	$(PYTHON) -m energy.records samples build/signoff/mismatch.sim.asymmetry asymmetry doc/results/mismatch_asymmetry.rst \
		--title "Asymmetry over 30 mismatch samples" \
		--figures asymmetry_pct,asymmetry_3_periods_pct,asymmetry_worst_period_pct,sf_step_mv && exit $$status

mismatch-transfer: setup
	$(SIGNOFF) sim $(MISMATCH) transfer --corner tt --samples 10 -j $(JOBS); status=$$?; \
	$(PYTHON) -m energy.records samples build/signoff/mismatch.sim.transfer transfer doc/results/mismatch_transfer.rst \
		--title "Transfer over 10 mismatch samples" \
		--figures error_pct,error_10mv_pct,gain,intercept_mv && exit $$status

mismatch-offset: setup
	$(SIGNOFF) sim $(MISMATCH) dc_offset --corner tt --samples 30 -j $(JOBS); status=$$?; \
	$(PYTHON) -m energy.records samples build/signoff/mismatch.sim.dc_offset dc_offset doc/results/mismatch_offset.rst \
		--title "Unit offset and 0 mV pedestal over 30 mismatch samples" \
		--figures offset_mv,signed_offset_mv,pedestal_mv && exit $$status

# the quiet pedestal's mismatch split by device group, operating points of the schematic at tt
pedestal-budget: setup
	$(PYTHON) -m energy.pedestal_budget --seeds 30 --jobs $(JOBS)

# result tables of a whole `signoff run signoff/energy.toml` (CI's), every run listed, stopped ones too
RUN ?= build/signoff/energy
records: setup cost
	$(PYTHON) -m energy.records corners $(RUN) doc/results/ci_corners.rst --title "Rows of the run, every corner"
	$(PYTHON) -m energy.records runs $(RUN) tones doc/results/ci_tones.rst --title "Tones bench, every corner" \
		--figures error_pct,tone_error_pct,channel_gain_error_pct,gain_dc,power_uw,quiet_power_uw
	$(PYTHON) -m energy.records runs $(RUN) transfer doc/results/ci_transfer.rst --title "Transfer bench, every corner" \
		--figures error_pct,gain,intercept_mv
	$(PYTHON) -m energy.records runs $(RUN) asymmetry doc/results/ci_asymmetry.rst \
		--title "Asymmetry bench, every corner and the 10 mismatch samples" \
		--figures asymmetry_pct,asymmetry_3_periods_pct,asymmetry_worst_period_pct,sf_step_mv
	$(PYTHON) -m energy.records runs $(RUN) delay doc/results/ci_delay.rst --title "Delay bench, every corner" \
		--figures delay_us
	$(PYTHON) -m energy.records samples $(RUN) cmp_offset doc/results/ci_cmp_offset.rst \
		--title "Comparator offset over the 30 mismatch samples" --figures offset_mv,trip_rising_mv,trip_falling_mv
	$(PYTHON) -m energy.records runs $(RUN) dc_offset doc/results/ci_dc_offset.rst --title "DC offset bench, every corner" \
		--figures offset_mv,pedestal_mv
	$(PYTHON) -m energy.records runs $(RUN) startup doc/results/ci_startup.rst --title "Start-up bench, every corner" \
		--figures time_us,supply_positive_ua,supply_negative_ua

# every figure of two whole runs of signoff/energy.toml against a tenth of its margin, here the
# tighter transient tolerances (BEFORE) against the present ones (RUN)
BEFORE ?= build/signoff/before
compare: setup
	$(PYTHON) -m energy.records compare $(BEFORE) $(RUN) doc/results/tolerances.rst \
		--title "Figures with the tighter and the present transient tolerances" \
		--about "Both are whole runs of signoff/energy.toml on the schematic with the same benches. \
Before: reltol = 5e-5, abstol = 1e-14 and chgtol = 1e-17 in every bench. After: reltol = 1e-4, \
abstol = 1e-14 and chgtol = 1e-16. trtol = 1 in both. The margin is the distance from the \
figure before to its bound in the specification."

# simulation cost of every run of a whole sign-off run folder
cost: setup
	$(PYTHON) -m energy.cost $(RUN) doc/results/ci_cost.rst --title "Simulation cost of every run"

# the runs that once stopped at comparator decisions, again with the time step and stop time moved, outside CI
robustness: setup
	$(PYTHON) -m energy.robustness $(RUN) doc/results/robustness.rst -j $(JOBS)

# the datasheet and its plots in doc/, from a whole run of signoff/energy.toml and the records
datasheet: setup
	$(PYTHON) -m energy.datasheet $(RUN)

# channel layout, drawn with the kit's PCells
KLAYOUT_KIT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: setup
	$(KLAYOUT_KIT) klayout -zz -r layout/channel.py

layout-png: layout
	$(KLAYOUT_KIT) klayout -zz -r layout/picture.py

clean:
	rm -rf build
