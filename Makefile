PYTHON ?= python3
CONFIG := signoff/ossel_mixer.toml

.PHONY: setup test mix18 signoff design-runs clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q

mix18: setup
	signoff sim $(CONFIG) mix18 --corner tt

signoff: setup
	signoff run $(CONFIG)

design-runs: setup
	$(PYTHON) design/runs.py

clean:
	rm -rf build spec
