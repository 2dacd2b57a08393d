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

.PHONY: all venv test loop model model-parameters lock-statistics sweep $(BENCHES) signoff \
        clean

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

# Main job: the closed transistor loop at one corner, with its lock transient plot
# signoff sim exits non-zero while a row is missed, so the plot is copied
# whenever the bench drew one, and the status is passed on.
LOCK_PLOT := build/signoff/cirmo.sim.loop/spec/loop/$(CORNER)/lock_transient.png

AGREEMENT_PLOT := build/signoff/cirmo.sim.loop/spec/loop/$(CORNER)/agreement.png

loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER); status=$$?; \
	if [ -f $(LOCK_PLOT) ]; then cp $(LOCK_PLOT) doc/plots/lock_$(CORNER).png; fi; \
	if [ -f $(AGREEMENT_PLOT) ]; then cp $(AGREEMENT_PLOT) doc/plots/agreement_$(CORNER).png; fi; \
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

# Block benches at one corner (the logic benches have none)
$(BENCHES): venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole sign-off, as CI runs it
signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build
