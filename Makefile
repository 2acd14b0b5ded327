PYTHON ?= python3
CORNER ?= tt
LANE_OUT = build/lane/$(CORNER)

.PHONY: setup gds lane flow test signoff converge crossed plots clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore -r requirements.txt

# strobe_gate's drawing, which the sign-off extracts
gds: build/gds/strobe_gate.gds

build/gds/strobe_gate.gds: layout/strobe_gate.py
	$(PYTHON) layout/strobe_gate.py $@

# The bench's progress lines are shown while signoff runs it. The old run goes first, so tail shows no stale lines.
lane: setup gds
	@rm -rf $(LANE_OUT); mkdir -p $(LANE_OUT); \
	signoff sim signoff/lane.toml lane --corner $(CORNER) --out $(LANE_OUT) & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LANE_OUT)/spec/lane/$(CORNER)/command.log 2>/dev/null | grep --line-buffered '^lane:'; \
	wait $$sim

# byte_logic through the stock OpenROAD flow, 15 to 25 minutes on four cores
flow:
	flow/run.sh build/flow

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup gds
	signoff run signoff/strobe_gate.toml
	signoff run signoff/lane.toml

# Lane at tt and ss, and again with its step limit and truncation tolerance halved (about an hour on 8 cores)
converge: setup gds
	@rm -rf build/converge; mkdir -p build/converge; \
	signoff sim signoff/lane.toml lane --corner tt,ss -j 2 --out build/converge/base > build/converge/base.log 2>&1 & \
	LANE_HALVED=1 signoff sim signoff/lane.toml lane --corner tt,ss -j 2 --out build/converge/halved > build/converge/halved.log 2>&1 & \
	wait; status=0; \
	for corner in tt ss; do \
		echo "== $$corner"; \
		$(PYTHON) benches/converge.py build/converge/base/spec/lane/$$corner build/converge/halved/spec/lane/$$corner || status=1; \
	done; exit $$status

crossed: setup gds
	$(PYTHON) benches/crossed.py

# From the lane and model runs of the last `make signoff`
RUNS = build/signoff/lane/spec
plots: setup
	$(PYTHON) layout/strobe_gate.py build/gds/strobe_gate.gds --png doc/strobe_gate_layout.png
	$(PYTHON) doc/plot_channel.py
	$(PYTHON) doc/plot_eye.py tt $(RUNS)/lane/tt
	$(PYTHON) doc/plot_eye.py ss $(RUNS)/lane/ss
	$(PYTHON) doc/plot_training.py $(RUNS)/model/tt/link.json
	$(PYTHON) doc/plot_bathtub.py $(RUNS)/model/tt/link.json

clean:
	rm -rf build
