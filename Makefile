# okelay build and sign-off

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all build check test signoff-primitives signoff-ci signoff-full clean

all: build signoff-ci

build:
	$(PYTHON) -m okelay.build --out build

test:
	$(PYTHON) -m pytest -q

signoff-primitives: build
	$(SIGNOFF) run signoff/primitives.toml

signoff-ci: build
	$(SIGNOFF) run signoff/rx_mixer_ci.toml

# Run every configuration even when one fails, then fail if any did
check: build
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	$(SIGNOFF) run signoff/rx_mixer_ci.toml || status=1; \
	exit $$status

signoff-full: build
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/rx_mixer.toml

clean:
	rm -rf build
