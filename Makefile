PYTHON ?= python3

# Tests run ngspice, which is single-threaded, so one worker per core, at most four.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

BLOCK := build/wake-rx-400
SPEC := specs/wake-rx-400.yaml
SOURCES := $(wildcard cedil/*.py cedil/*/*.py)
GMID := build/gmid

.PHONY: all setup test signoff smoke clean

all: build/.setup $(BLOCK)/doubler.gds $(GMID)/sweep.json

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p $(@D)
	touch $@

$(BLOCK)/doubler.spice: $(SPEC) $(SOURCES) $(GMID)/sweep.json | build/.setup
	$(PYTHON) -m cedil build $(SPEC)

$(BLOCK)/predicted.json: $(BLOCK)/doubler.spice

$(BLOCK)/doubler.gds: $(BLOCK)/doubler.spice $(SPEC) $(SOURCES)
	$(PYTHON) -m cedil layout $(BLOCK)

# gm/ID tables of both devices at every corner, with sweep.json written last
$(GMID)/sweep.json: cedil/gmid.py cedil/ngspice.py | build/.setup
	$(PYTHON) -m cedil tables $(GMID)

test: build/.setup
	$(PYTHON) -m pytest -q -n $(JOBS) tests

signoff: $(BLOCK)/doubler.gds
	signoff run signoff/wake-rx-400.toml

smoke: $(BLOCK)/doubler.gds
	$(PYTHON) -m cedil smoke $(BLOCK)

clean:
	rm -rf build
