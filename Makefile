PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lna.toml

.PHONY: all setup function test noise-figure-tests signoff gmid p1db sparam noise enable powerdown clean

all: setup function

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

test: setup noise-figure-tests signoff

noise-figure-tests:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

gmid:
	$(PYTHON) sizing/gmid.py

p1db:
	$(SIGNOFF) sim $(CONFIG) p1db --corner tt --samples 0

sparam noise enable powerdown:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

clean:
	rm -rf build
