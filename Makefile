PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

CORNERS := tt ss_cold ff_hot

.PHONY: all build spice gds test rules signoff kept clean

all: build

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check --quiet -r requirements.txt
	touch $@

build: $(VENV)/installed
	$(PY) -m dromo.build --out build

spice: $(VENV)/installed
	$(PY) -m dromo.build --out build spice

gds: $(VENV)/installed
	$(PY) -m dromo.build --out build gds

test: $(VENV)/installed
	$(PY) -m pytest -q tests

rules: $(VENV)/installed
	$(PY) -m dromo.rules build/gds/*.gds

signoff: build
	$(SIGNOFF) run signoff/xo32k.toml

# The steady search's kept starts in tests/cases, one a corner; make -j2 kept runs two at once.
kept: $(addprefix kept-,$(CORNERS))

kept-%: spice
	$(PY) -m dromo.kept $*

clean:
	rm -rf build
