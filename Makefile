# okelay build and sign-off

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
VIEWS ?= views/geometry
export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all build check test signoff-primitives signoff-ci signoff-full stage-mc clean

all: build signoff-ci

build:
	$(PYTHON) -m okelay.build --out build --views $(VIEWS)

test:
	$(PYTHON) -m pytest -q

signoff-primitives: build
	$(SIGNOFF) run signoff/primitives.toml

signoff-ci: build
	$(SIGNOFF) run signoff/rx_mixer_ci.toml

# Run every configuration even when one fails, then fail if any did. The
# build has just rewritten the committed geometry views, so compare them with
# git, because the view tests alone would then pass on any layout change.
check: build
	@status=0; \
	changes=$$(git status --porcelain -- $(VIEWS)) || { echo "check: git cannot read $(VIEWS)"; status=1; }; \
	if [ -n "$$changes" ]; then \
		echo "$$changes"; echo "check: the build changed $(VIEWS); review the views and commit them with the change"; \
		status=1; \
	fi; \
	$(PYTHON) -m pytest -q || status=1; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	$(SIGNOFF) run signoff/rx_mixer_ci.toml || status=1; \
	exit $$status

signoff-full: build
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/rx_mixer.toml

# Monte Carlo of the second limiter at tt with its wiring budget, mismatch
# drawn in one group of stages at a time
stage-mc: build
	$(PYTHON) -m okelay.blocks.lo_limiter_fast build/spice/stages
	@for group in $$($(PYTHON) -c "from okelay.blocks.lo_limiter_fast import GROUPS; print(*GROUPS)"); do \
		$(SIGNOFF) sim signoff/rx_mixer.toml fast_sizing --schematic --corner tt --samples 40 \
			-D fast_schematic=build/spice/stages/$$group/lo_limiter_fast.spice --out build/stage_mc/$$group || exit 1; \
	done

clean:
	rm -rf build
