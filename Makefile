PYTHON ?= python3
CORNER ?= tt

.PHONY: setup lane test signoff plots clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

lane: setup
	signoff sim signoff/lane.toml lane --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/lane.toml

plots: setup
	$(PYTHON) doc/plot_channel.py
	$(PYTHON) doc/plot_eye.py

clean:
	rm -rf build
