# ----------------------------------------------------------------------------
# Makefile : builds, benches and checks of the CIRMO core
# ----------------------------------------------------------------------------

VENV     ?= .venv
PYTHON   ?= python3
CORNER   ?= tt
CONFIG   ?= signoff/cirmo.toml
PACKAGES := numpy scipy numba matplotlib pytest cocotb
BENCHES  := ring divider sel_gen pd cp logic logic_reset

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all venv test loop loop-closed model model-parameters lock-statistics sweep sweep-floor \
        $(BENCHES) signoff clean

all: test

# Python environment
$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

venv: $(VENV)/.done

# Tests of the measurement code
test: venv
	$(VENV)/bin/python -m pytest tests -q

# Main job: the loop bench at one corner, with its plots
# signoff sim exits non-zero while a row is missed, so the plots are copied
# whenever the bench drew them, and the status is passed on.
LOOP_RUN := build/signoff/cirmo.sim.loop/spec/loop/$(CORNER)

define copy_plot
if [ -f $(1) ]; then cp $(1) $(2); fi;
endef

loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER); status=$$?; \
	$(call copy_plot,$(LOOP_RUN)/settling/settling_lock_transient.png,doc/plots/settling_$(CORNER).png) \
	$(call copy_plot,$(LOOP_RUN)/transistor_lock.png,doc/plots/transistor_$(CORNER).png) \
	$(call copy_plot,$(LOOP_RUN)/agreement.png,doc/plots/agreement_$(CORNER).png) \
	exit $$status

# The closed transistor run from 10 to 20 ps of error, which the two runs of
# the loop bench stand in for in CI, recorded outside it
loop-closed: venv
	CIRMO_LOOP_CLOSED=1 signoff sim $(CONFIG) loop --corner $(CORNER); status=$$?; \
	$(call copy_plot,$(LOOP_RUN)/closed_lock_transient.png,doc/plots/closed_$(CORNER).png) \
	exit $$status

# Loop model fitted at one corner, with its phase-noise plot by source
MODEL_RUN := build/signoff/cirmo.sim.model/spec/model

model: venv
	signoff sim $(CONFIG) model --corner $(CORNER); status=$$?; \
	if [ -f $(MODEL_RUN)/$(CORNER)/phase_noise.png ]; then \
	  cp $(MODEL_RUN)/$(CORNER)/phase_noise.png doc/plots/phase_noise_$(CORNER).png; fi; \
	exit $$status

# Parameter files of the logic bench, from the model bench's fit at each corner
model-parameters: venv
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner; \
	  test -f $(MODEL_RUN)/$$corner/model_parameters.toml || exit 1; \
	  cp $(MODEL_RUN)/$$corner/model_parameters.toml tests/cases/model_$$corner.toml; \
	done

# Runs of equal decisions in the locked model, and the loss-of-lock run they need
lock-statistics: venv
	OMP_NUM_THREADS=1 $(VENV)/bin/python -m benches.lock_statistics

# Full injection grid at 175 and 275 MHz, outside CI, into build/sweep/CORNER
sweep: venv
	SWEEP_CORNER=$(CORNER) OMP_NUM_THREADS=1 $(VENV)/bin/python -m benches.sweep

# Numerical floor of the sweep's comparisons, outside CI: the 250 MHz run with the
# window held closed against the same run with an unconnected source's breakpoints
sweep-floor: venv
	SWEEP_CORNER=$(CORNER) SWEEP_FLOOR=1 OMP_NUM_THREADS=1 $(VENV)/bin/python -m benches.sweep

# Block benches at one corner (the logic benches have none)
$(BENCHES): venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole sign-off, as CI runs it
signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build
