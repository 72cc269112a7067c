PYTHON ?= python3
CONFIG := signoff/ossel_mixer.toml

.PHONY: setup test mix18 signoff design-runs code-sweep crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt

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

code-sweep: setup
	signoff sim $(CONFIG) mix18 --corner tt,slow,fast --samples 0 --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

CROSSINGS := slow_hot,fast_hot_low,slow_passives_fast,fast_passives_slow

crossings: setup
	for bench in mix18 conversion match stress bias startup; do \
	  signoff sim design/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || exit 1; \
	done
