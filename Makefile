PYTHON ?= python3
CORNER ?= tt
LANE_OUT = build/lane/$(CORNER)

.PHONY: setup gds lane flow test signoff release cost converge crossed offset_samples deskew_scan vref_scan plots clean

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

# byte_logic through the stock OpenROAD flow on every core (FLOW_CORES sets fewer)
flow:
	flow/run.sh build/flow

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup gds
	signoff run signoff/strobe_gate.toml
	signoff run signoff/lane.toml

# Configurations cut as releases; .ci/run runs these with --release. signoff/lane.toml joins them once its
# unmet rows carry their attempts in the locked limits.
RELEASED = signoff/strobe_gate.toml
release: setup gds
	@for config in $(RELEASED); do signoff run --release $$config || exit 1; done

# CPU and wall minutes of each run of the last sign-off, from its own logs; a benchmark, not a gate
cost:
	$(PYTHON) benches/cost.py

# The lane and mismatch benches at tt and ss against a run at half the step limit and truncation tolerance,
# and, when CONVERGE_OPTIONS is set ("klu", say), the lane, mismatch and offset benches against a run with it
# in place of the [spice] options. About 30 minutes on 8 cores, 45 with CONVERGE_OPTIONS.
CONVERGE_SAMPLES = 4
CONVERGE_OPTIONS ?=
converge: setup gds
	@rm -rf build/converge; mkdir -p build/converge; \
	settings="base halved"; \
	if [ -n "$(CONVERGE_OPTIONS)" ]; then \
		settings="base halved options"; \
		sed -e '/^options *=/d' -e 's/^\[spice\]$$/[spice]\noptions = "$(CONVERGE_OPTIONS)"/' signoff/lane.toml \
			> build/converge/options.toml; \
	fi; \
	for setting in $$settings; do \
		config=signoff/lane.toml; [ $$setting = options ] && config=build/converge/options.toml; \
		halved=0; [ $$setting = halved ] && halved=1; \
		LANE_HALVED=$$halved signoff sim $$config lane --corner tt,ss -j 2 --out build/converge/$$setting/lane \
			> build/converge/$$setting.lane.log 2>&1 & \
		LANE_HALVED=$$halved signoff sim $$config mismatch --corner tt,ss --samples $(CONVERGE_SAMPLES) -j 1 \
			--out build/converge/$$setting/mismatch > build/converge/$$setting.mismatch.log 2>&1 & \
		if [ -n "$(CONVERGE_OPTIONS)" ] && [ $$setting != halved ]; then \
			signoff sim $$config offset --corner tt,ss --samples $(CONVERGE_SAMPLES) -j 1 \
				--out build/converge/$$setting/offset > build/converge/$$setting.offset.log 2>&1 & \
		fi; \
	done; \
	wait; status=0; \
	for other in $$settings; do \
		[ $$other = base ] && continue; \
		for corner in tt ss; do \
			echo "== lane at $$corner, $$other"; \
			$(PYTHON) benches/converge.py build/converge/base/lane/spec/lane/$$corner \
				build/converge/$$other/lane/spec/lane/$$corner || status=1; \
			echo "== mismatch at $$corner, $$other"; \
			$(PYTHON) benches/converge.py --bench mismatch --corner $$corner build/converge/base/mismatch/spec/mismatch \
				build/converge/$$other/mismatch/spec/mismatch || status=1; \
			if [ $$other = options ]; then \
				echo "== offset at $$corner, $$other"; \
				$(PYTHON) benches/converge.py --bench offset --corner $$corner build/converge/base/offset/spec/offset \
					build/converge/$$other/offset/spec/offset || status=1; \
			fi; \
		done; \
	done; exit $$status

crossed: setup gds
	$(PYTHON) benches/crossed.py

# Sampler offset over 200 mismatch samples at tt. signoff's status does not tell a failed run from a row
# missed at 200 samples, so it is not used. The script reads every sample's log and fails on a bad one.
OFFSET_SAMPLES = 200
offset_samples: setup
	@rm -rf build/offset_samples; mkdir -p build; \
	signoff sim signoff/lane.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j 2 --out build/offset_samples \
		> build/offset_samples.log 2>&1; \
	tail -n 3 build/offset_samples.log; \
	$(PYTHON) benches/offset_samples.py build/offset_samples --samples $(OFFSET_SAMPLES)

# Deskew scan of the transistor lane at tt, in code offsets from the code trained for DQ 0 (about 70 minutes on
# two cores). Each group is one lane run with its own block runs and training, because the bench's 30 minutes
# hold at most four codes of reads. A scan run leaves out the lane's own figures, which fails signoff's rows,
# so its status is not used and the script checks that every offset was read after the same training.
DESKEW_OFFSETS = -40,-36,-32,-28 -24,-16,0 16,24,28 32,36,40
deskew_scan: setup gds
	@rm -rf build/deskew_scan; mkdir -p build/deskew_scan; \
	run=0; for offsets in $(DESKEW_OFFSETS); do \
		run=$$((run + 1)); out=build/deskew_scan/run$$run; \
		LANE_SCAN=$$offsets signoff sim signoff/lane.toml lane --corner tt --out $$out > $$out.log 2>&1 & sim=$$!; \
		tail -n +1 -F --pid=$$sim $$out/spec/lane/tt/command.log 2>/dev/null | grep --line-buffered '^lane:'; \
		wait $$sim; grep '^cpu_seconds' $$out/spec/lane/tt/command.log; \
	done; \
	$(PYTHON) benches/deskew_scan.py --offsets="$(DESKEW_OFFSETS)" build/deskew_scan/run*/spec/lane/tt/deskew_scan.csv

# Vref scan of the transistor lane at tt, in DAC code offsets from the trained code, against the model's vertical
# window (about 50 minutes on four cores). The groups run side by side, each with its own block runs and training,
# and the script checks that every offset was read after the same training.
VREF_OFFSETS = -12,-6,0 6,12
vref_scan: setup gds
	@rm -rf build/vref_scan; mkdir -p build/vref_scan; \
	run=0; for offsets in $(VREF_OFFSETS); do \
		run=$$((run + 1)); out=build/vref_scan/run$$run; \
		LANE_VREF_SCAN=$$offsets signoff sim signoff/lane.toml lane --corner tt --out $$out > $$out.log 2>&1 & \
	done; wait; \
	grep -h '^cpu_seconds\|^vref_\|^model' build/vref_scan/run*/spec/lane/tt/command.log; \
	$(PYTHON) benches/deskew_scan.py --field=vref_code --offsets="$(VREF_OFFSETS)" \
		build/vref_scan/run*/spec/lane/tt/vref_scan.csv

# From the lane and model runs of the last `make signoff`
RUNS = build/signoff/lane/spec
plots: setup
	$(PYTHON) layout/strobe_gate.py build/gds/strobe_gate.gds --png doc/strobe_gate_layout.png
	$(PYTHON) doc/plot_channel.py
	$(PYTHON) doc/plot_eye.py tt $(RUNS)/lane/tt
	$(PYTHON) doc/plot_eye.py ss $(RUNS)/lane/ss
	$(PYTHON) doc/plot_training.py $(RUNS)/model/tt/link.json
	$(PYTHON) doc/plot_bathtub.py $(RUNS)/model/tt/link.json
	$(PYTHON) doc/plot_eye2d.py $(RUNS)/model/tt/link.json $(RUNS)/model/tt/command.log \
		$(RUNS)/model/ss_cold/link.json $(RUNS)/model/ss_cold/command.log

clean:
	rm -rf build
