# Ormeld make targets

CORNER ?= tt
N ?= 31
BLOCK ?= osc
PYTHON ?= python3
CONFIG := signoff/ormeld.toml
BENCHES := osc pump divider monitor outbuf model settle cycles logic
bench_of_vco := osc
bench_of_vcoref := osc
bench_of_coil := osc
bench_of_vcobuf := osc
bench_of_pfd := pump
bench_of_cp := pump
bench_of_cpdac := pump
bench_of_bias := pump
bench_of_lpf := pump
bench_of_vforce := pump
bench_of_prescaler := divider
bench_of_counters := divider
bench_of_refbuf := monitor
bench_of_clkdrv := pump
bench_of_monitor := monitor
$(foreach b,$(BENCHES),$(eval bench_of_$(b) := $(b)))
BENCH = $(bench_of_$(BLOCK))
CORNERS := tt ss ff
export PIP_ROOT_USER_ACTION := ignore

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/prescaler.gds
EXTRACTED := build/pex/prescaler.spice

.PHONY: setup loop bench fit model test pytest signoff plots gds extract layout-plot check-corner check-n check-block datasheet sweep flow budget crossings range

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER must be one of $(CORNERS), not '$(CORNER)'" >&2; exit 2;; esac

check-n:
	@case "$(N)" in 31|32) ;; *) echo "error: N must be 31 or 32, not '$(N)'" >&2; exit 2;; esac

check-block:
	@if [ -z "$(BENCH)" ]; then echo "error: BLOCK '$(BLOCK)' has no bench; use a block name or one of $(BENCHES)" >&2; exit 2; fi

# The whole loop at one corner and N; its progress lines are printed while it runs
LOOP_OUT = build/loop/$(CORNER)_n$(N)
loop: check-corner check-n $(EXTRACTED)
	@$(MAKE) --no-print-directory setup
	@ORMELD_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT) & pid=$$!; \
	  tail -s 5 -F --pid=$$pid $(LOOP_OUT)/spec/loop/$(CORNER)/command.log 2>/dev/null; wait $$pid

bench: check-corner check-block $(EXTRACTED)
	@$(MAKE) --no-print-directory setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Fit the model at one corner; the parameters land in build/fit/CORNER/spec/model/CORNER/model.params
FIT_PARAMS = build/fit/$(CORNER)/spec/model/$(CORNER)/model.params
# signoff sim exits non-zero after a fit alone, because the model's rows stay unmeasured, so the fit is judged
# by its parameter file, which exists only when the fit ran through (the run folder is emptied first)
fit: check-corner $(EXTRACTED)
	@$(MAKE) --no-print-directory setup
	-ORMELD_FIT_ONLY=1 signoff sim $(CONFIG) model --corner $(CORNER) -j 2 --out build/fit/$(CORNER)
	@test -s $(FIT_PARAMS) || { echo "error: the fit at $(CORNER) wrote no $(FIT_PARAMS)" >&2; exit 1; }

# Run the model around the real logic from reset, for N = 31 and 32
model: check-corner
	@if [ ! -f $(FIT_PARAMS) ]; then $(MAKE) --no-print-directory fit CORNER=$(CORNER); fi
	$(PYTHON) py/ormeld/model_run.py --params $(FIT_PARAMS) --n 31 --out build/model/$(CORNER)/n31
	$(PYTHON) py/ormeld/model_run.py --params $(FIT_PARAMS) --n 32 --out build/model/$(CORNER)/n32

pytest: setup
	$(PYTHON) -m pytest -q tests

# Draw the prescaler; it is redrawn every time because it takes seconds
gds:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/prescaler.py $(GDS)

# Extract the prescaler with Magic through signoff, and merge its equal fingers
extract: gds
	@mkdir -p build/pex
	signoff extract -D pex= signoff/prescaler.toml prescaler
	$(PYTHON) py/ormeld/reduce_extracted.py build/extracted/prescaler.spice $(EXTRACTED)

# Extract once on a fresh machine before any bench that simulates the prescaler
$(EXTRACTED): layout/prescaler.py py/ormeld/reduce_extracted.py
	@$(MAKE) --no-print-directory extract

# Sign off the drawn prescaler beside the whole IP, and print its log after
# The prescaler's sign-off takes minutes on one core, the IP's over an hour on the other seven, where the
# whole loop alone sets the time, so the two never take more than the eight cores between them.
signoff: extract
	@signoff run -j 1 signoff/prescaler.toml > build/prescaler_signoff.log 2>&1 & pid=$$!; \
	  signoff run -j 7 $(CONFIG); ip=$$?; wait $$pid; block=$$?; \
	  echo "Sign-off of the drawn prescaler (build/prescaler_signoff.log):"; cat build/prescaler_signoff.log; \
	  [ $$ip = 0 ] && [ $$block = 0 ]

test: pytest
	@$(MAKE) --no-print-directory signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Redraw the committed plots from the last sign-off run
RUN := build/signoff/ormeld/spec
plots:
	$(PYTHON) py/plot_lock.py $(RUN)/loop/tt/phase_error.csv doc/plots/lock_transient.png \
		"Whole loop, tt, extracted prescaler (loop bench); by py/plot_lock.py"
	$(PYTHON) py/plot_tuning.py $(RUN)/osc/tt/run.log doc/plots/tuning_tt.png \
		"Tuning curves, tt, extracted prescaler (osc bench); by py/plot_tuning.py" 1.2
	$(PYTHON) py/plot_phase_noise.py $(RUN)/model/ff/phase_noise_n32.csv doc/plots/phase_noise.png \
		"Phase noise by source, ff, N = 32 (model bench, schematic, estimate); by py/plot_phase_noise.py"
	@$(MAKE) --no-print-directory layout-plot

# Draw the prescaler's layout image from its GDS
layout-plot: gds
	$(PYTHON) py/plot_layout.py $(GDS) doc/plots/prescaler_layout.png prescaler \
		"Prescaler layout (layout/prescaler.py), image by py/plot_layout.py"

# Collect every figure of the last sign-off run of both configurations, with its source
SIGNOFF_RESULTS ?= build/signoff
datasheet: $(SIGNOFF_RESULTS)/ormeld/report.json

# Sign off first on a machine that has no run yet
build/signoff/ormeld/report.json:
	@$(MAKE) --no-print-directory signoff

datasheet:
	$(PYTHON) py/datasheet.py --results $(SIGNOFF_RESULTS) --out doc/datasheet.rst

# Long model sweeps on two cores; fits missing under build/fit/ are made first
sweep: $(EXTRACTED)
	@$(MAKE) --no-print-directory setup
	$(PYTHON) py/run_sweeps.py --out build/sweep --doc doc/sweeps.rst --jobs 2

# Run the logic through the stock flow into build/flow
flow:
	flow/run.sh

# The model bench at every corner, three side by side on two cores each, then its jitter budget (an estimate
# from simulated device noise) source by source
# The tables are printed even when a row of the bench fails, and the target then fails with signoff's status.
budget: $(EXTRACTED)
	@$(MAKE) --no-print-directory setup
	@signoff sim $(CONFIG) model --corner tt,ss,ff -j 6 --out build/budget; status=$$?; \
	  $(PYTHON) py/budget_table.py build/budget $(CORNERS) && exit $$status

# Each block's shortest bench once at the crossings of the ranges, outside CI, on two cores (about 2 hours)
# The model bench runs two simulations of its own, and signoff sim starts two runs even with -j 1, so the model
# bench gets one signoff sim for each crossing.
CROSSINGS := slow_cold,fast_hot_low,fast_hot_high,ss_fast_rc,ff_slow_rc
comma := ,
CROSSINGS_OUT ?= build/crossings
# the model bench at each crossing of a list, one signoff sim each, adding the failed ones to the shell variable failed
model_at = for corner in $(1); do \
	    signoff sim bench/crossings/ormeld.toml model --corner $$corner -j 1 --out $(CROSSINGS_OUT)/model_$$corner \
	      || failed="$$failed model_$$corner"; \
	  done
crossings: $(EXTRACTED)
	@$(MAKE) --no-print-directory setup
	@failed=""; \
	  for bench in osc outbuf monitor divider; do \
	    signoff sim bench/crossings/ormeld.toml $$bench --corner $(CROSSINGS) -j 2 --out $(CROSSINGS_OUT)/$$bench \
	      || failed="$$failed $$bench"; \
	  done; \
	  signoff sim bench/crossings/ormeld.toml pump --samples 0 --corner $(CROSSINGS),sf,fs -j 2 \
	    --out $(CROSSINGS_OUT)/pump || failed="$$failed pump"; \
	  $(call model_at,$(subst $(comma), ,$(CROSSINGS)) sf fs); \
	  signoff sim bench/crossings/prescaler.toml prescaler --corner $(CROSSINGS) -j 2 \
	    --out $(CROSSINGS_OUT)/prescaler || failed="$$failed prescaler"; \
	  if [ -n "$$failed" ]; then echo "crossings: signoff sim failed for$$failed" >&2; exit 1; fi

# The model bench, with its jitter estimate, at the other crossings of the supply and temperature ranges with tt,
# ss and ff transistors, outside CI, one signoff sim at a time (about 70 CPU minutes). With the CI corners and the
# crossings above, every such crossing is run.
RANGE := tt_cold_low tt_cold_high tt_hot_low tt_hot_high slow_cold_high slow_hot_high fast_cold_low
range: $(EXTRACTED)
	@$(MAKE) --no-print-directory setup
	@failed=""; \
	  $(call model_at,$(RANGE)); \
	  if [ -n "$$failed" ]; then echo "range: signoff sim failed for$$failed" >&2; exit 1; fi
