PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all build spice gds test rules signoff clean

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

clean:
	rm -rf build
