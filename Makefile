CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM := signoff sim signoff/feldspar_clock.toml
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all model netlists check-netlists layout osc pytest signoff test crossings mismatch-corners drift-uncorrected drift-stack sweep plots datasheet-plots clean

all: netlists layout model

# GENERATED NETLISTS
netlists:
	python3 scripts/gen_trim.py
	python3 scripts/gen_idle_split.py

check-netlists: netlists
	git diff --exit-code -- spice benches/idle_split.sp

# BEHAVIOURAL MODEL
model: build/model/feldspar_clock.osdi

build/model/feldspar_clock.osdi: model/feldspar_clock.va
	mkdir -p $(@D)
	openvaf $< -o $@

# LAYOUT
# klayout.db runs under the image's own Python
layout:
	$(PYTHON_EXE) layout/draw.py $(CELLS)

# LAYOUT PICTURES FOR DOC
plots: layout
	$(PYTHON_EXE) scripts/layout_png.py

# ONE RUN AT TYPICAL
# The drawn cells are simulated from their layouts, so they are drawn first.
osc: layout
	$(SIM) osc --corner tt --samples 0 --out build/osc

# TESTS
pytest:
	python3 -m pytest -q

# The cells' configurations run side by side, the mirror's first because it
# takes longest, each into its own log, and the whole circuit's after them on
# every core.
CELL_CONFIGS := signoff/fc_trim.toml $(filter-out signoff/feldspar_clock.toml signoff/fc_trim.toml,$(CONFIGS))
CELL_JOBS ?= 4

signoff:
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory -j$(CELL_JOBS) $(CELL_CONFIGS:signoff/%.toml=signoff-cell-%); status=$$?; \
	for config in $(CELL_CONFIGS); do name=$$(basename $$config .toml); echo "== $$config"; cat build/logs/$$name.log; done; \
	test $$status -eq 0
	@echo "== signoff/feldspar_clock.toml"; signoff run signoff/feldspar_clock.toml

signoff-cell-%:
	@signoff run signoff/$*.toml > build/logs/$*.log 2>&1

test: pytest layout model signoff

# SWEEPS OUTSIDE CI
# Each writes its table under doc/, misses included, so a missed row does not
# stop the target; a run that leaves no table does.
CROSSINGS := ss_cold_typical_rc,ff_hot_low_supply,ff_high_rc,ss_low_rc
SWEEP_CORES ?= 6
COMMIT = $(shell git rev-parse --short HEAD)

crossings:
	-signoff sim sweeps/crossings.toml bias loop cbias dac comparator_noise startup osc trim --schematic --samples 0 \
		--corner $(CROSSINGS) -j $(SWEEP_CORES) --out build/crossings
	python3 scripts/sweep_table.py doc/crossings.rst --spec build/crossings/spec --title "Crossings" \
		--introduction "Each block's shortest bench at the crossings of the specification's ranges, on the schematic, from make crossings (sweeps/crossings.toml, corners $(CROSSINGS)) at commit $(COMMIT). The untrimmed frequency (function_typ) is judged at typical only, so it is expected off its window at these corners, where the trim bench finds the code."

mismatch-corners:
	-signoff sim signoff/feldspar_clock.toml drift --schematic --corner slow_cold,fast_hot --samples 8 \
		--at temp=-40,125 --at vdd=1.62 -j $(SWEEP_CORES) --out build/mismatch_drift
	-signoff sim signoff/feldspar_clock.toml dac --schematic --corner slow_cold,fast_hot --samples 8 \
		-j $(SWEEP_CORES) --out build/mismatch_dac
	python3 scripts/sweep_table.py doc/mismatch_drift.rst --spec build/mismatch_drift/spec --title "Drift over mismatch at the slow and fast corners" \
		--introduction "Eight fixed-seed mismatch samples of the drift bench at slow_cold and fast_hot, at -40 and 125 C on 1.62 V, on the schematic, from make mismatch-corners at commit $(COMMIT). Sample N draws with seed N."
	python3 scripts/sweep_table.py doc/mismatch_dac.rst --spec build/mismatch_dac/spec --title "Trim DAC over mismatch at the slow and fast corners" \
		--introduction "Eight fixed-seed mismatch samples of the dac bench at slow_cold and fast_hot, on the schematic, from make mismatch-corners at commit $(COMMIT). Sample N draws with seed N."

drift-uncorrected:
	-signoff sim sweeps/uncorrected.toml drift_uncorrected -j $(SWEEP_CORES) --out build/uncorrected
	python3 scripts/sweep_table.py doc/drift_uncorrected.rst --spec build/uncorrected/spec --title "Drift without the restored resistor coefficient" \
		--introduction "The drift bench with ngspice's res_xhigh_po body left without the card's temperature coefficient, from make drift-uncorrected (sweeps/uncorrected.toml) at commit $(COMMIT), with the comparator, switches and capacitors extracted. It gates nothing."

drift-stack: layout model
	-signoff sim sweeps/drift_stack.toml stack --corner tt,slow_cold,fast_hot --samples 0 -j $(SWEEP_CORES) --out build/drift_stack
	python3 scripts/drift_stack.py gather doc/drift_stack.csv doc/drift_stack.rst build/drift_stack/spec/stack/*/command.log \
		--introduction "The drift of the model's equation at each drift point, split into the parts that move it, from make drift-stack (sweeps/drift_stack.toml) at commit $(COMMIT), with the comparator, switches and capacitors extracted. Each part moves one parameter of the block fits from its value at 27 C and 1.8 V and holds the rest. R_eff is VREF over I(code), the timing resistor over the mirror ratio, so VREF's own change cancels. Rest is what the sum of the parts leaves of the drift."
	python3 scripts/doc_plots.py stack "Series resistor, comparators on PG=doc/drift_stack_before.csv" \
		"Comparators on fc_cbias=doc/drift_stack_cbias.csv" "Corrected resistor=doc/drift_stack.csv"

sweep: model
	-signoff sim sweeps/model_sweep.toml sweep --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/model_sweep
	python3 scripts/model_sweep.py gather doc/model_sweep.csv build/model_sweep/spec/sweep/*/
	python3 scripts/sweep_table.py doc/model_sweep.rst --spec build/model_sweep/spec --title "Model sweep" \
		--introduction "The model's 64 codes at 27 C and 1.8 V at each corner, with the transistors at codes 0, 16, 32, 48 and 63 and within two codes of the predicted one, from make sweep (sweeps/model_sweep.toml) at commit $(COMMIT), with the comparator, switches and capacitors extracted. Every code's parameters and both frequencies are in doc/model_sweep.csv."
	python3 scripts/doc_plots.py codes

# DATASHEET PLOTS
# From the last signoff run of feldspar_clock in this tree
SIGNOFF_SPEC := build/signoff/feldspar_clock/spec
datasheet-plots:
	python3 scripts/doc_plots.py signoff --values $(SIGNOFF_SPEC)/values.csv \
		--noise $(firstword $(wildcard $(SIGNOFF_SPEC)/comparator_noise/tt*/comparator_noise.txt))

clean:
	rm -rf build
