PYTHON  ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := $(wildcard rtl/*.sv)

.PHONY: all rtl test signoff check loop loop85 agreement ring noise pump pending clean nominal phase_noise band_hold bias_start \
	tuning_pole bias_settle \
	layout layout_plot quadrature quadrature_plot quadrature_points crossings flow sequences startup gate_arrivals $(SEQUENCE_TARGETS)

all: rtl

# LOGIC
# TOP, SOURCES and SYNTH may be set on the command line to put another design through the
# same checks (the tests do, with planted faults).
TOP     = omel_ctrl
SOURCES = $(RTL)
SYNTH   = build/rtl/synth.log

rtl: build/rtl/omel_ctrl.vvp $(SYNTH)

build/rtl/omel_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s omel_ctrl -o $@ $(RTL)

# Undriven nets are looked for before synthesis, because read_slang ties an undriven
# variable to x and synthesis then folds it away. The x that case statements leave in
# multiplexers is removed first, so only such a tie-off is left to find.
$(SYNTH): $(SOURCES)
	mkdir -p $(@D)
	yosys -q -l $@.part -p "read_slang $(SOURCES); hierarchy -top $(TOP); flatten; opt_expr -mux_undef; opt_clean; \
		setundef -undriven -anyseq; opt_clean; select -assert-none t:\$$anyseq; \
		design -reset; read_slang $(SOURCES); synth -top $(TOP); check -assert -nolatches; tee -o $(SYNTH).stat stat"
	mv $@.part $@

# STOCK FLOW
# omel_ctrl through the stock OpenROAD flow on sky130hd in build/flow, then OpenSTA on the routed
# design at ss, tt and ff. The routed control delays are committed, because the co-simulations
# read them.
flow:
	$(PYTHON) benches/flow.py --folder build/flow --write omel/control_delays.json

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco_ring.gds build/layout/vco_ring.spice

build/layout/vco_ring.gds: layout/vco_ring.tcl
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vco_ring.tcl > build/layout.log 2>&1 < /dev/null
	test -s $@

# Magic writes every finger as its own transistor, five times the devices of the schematic, so
# the fingers are merged before the netlist is simulated. Magic's netlist is taken through a
# configuration without the merged one, which does not exist yet.
build/layout/vco_ring.spice: build/layout/vco_ring.gds layout/merge_fingers.py
	printf '%s\n' 'include = "signoff/vco_ring.limits.toml"' '[library]' 'cells = ["vco_ring"]' \
		'layout = "build/layout/vco_ring.gds"' 'schematic = "spice/{cell}.spice"' > build/layout/magic.toml
	signoff extract build/layout/magic.toml vco_ring
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_ring.spice $@

layout_plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/vco_ring.gds doc/vco_ring_layout.png

# SIGN-OFF
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run -j 8 $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

check: test signoff

# MAIN RUNS
# signoff sim exits 1 while a row of the bench is unmeasured (model_agreement), so the plot is
# copied first and the status kept.
loop:
	signoff sim signoff/omel.toml loop --corner tt; status=$$?; \
	cp build/signoff/omel.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png && exit $$status

loop85:
	OMEL_N_INT=8 OMEL_N_FRAC=32768 signoff sim signoff/omel.toml loop --corner tt --out build/signoff/omel.sim.loop85

# The loop bench's step response on transistors against the model, cycle by cycle, from the run's
# model_record.json. AGREEMENT names the corner folders of one or more loop runs.
AGREEMENT ?= build/signoff/omel.sim.loop/spec/loop/tt

agreement:
	$(PYTHON) benches/agreement.py $(AGREEMENT)

ring:
	signoff sim signoff/omel.toml ring --corner tt
	cp build/signoff/omel.sim.ring/spec/ring/tt/tuning_curves.png doc/tuning_curves.png

# NOISE ESTIMATE
# No row judges the estimate on its own (the model bench uses it), so it runs from a configuration
# written under build/ that holds only this bench. NOISE_MHZ picks the lock point.
NOISE_CORNER ?= ss
NOISE_MHZ    ?= 1030
NOISE_CELLS  := "bias_ref", "charge_pump", "loop_filter", "vco_v2i", "vco_ring", "vco_buf"

noise:
	mkdir -p build
	printf '%s\n' 'include = "signoff/omel.limits.toml"' '[library]' 'cells = [$(NOISE_CELLS)]' \
		'schematic = "spice/{cell}.spice"' '[[bench]]' 'name = "noise"' \
		'command = "$(PYTHON) benches/noise.py"' 'cell = [$(NOISE_CELLS)]' > build/noise.toml
	OMEL_NOISE_TARGET_MHZ=$(NOISE_MHZ) signoff sim build/noise.toml noise --corner $(NOISE_CORNER) \
		--out build/signoff/noise.$(NOISE_CORNER).$(NOISE_MHZ)

# TUNING PATH AND RING BIAS
# The tuning path's pole and the ring bias's settling through preset have no row of their own, so
# each runs from a configuration under build/ that holds only its bench.
BIAS_CORNERS ?= tt,ss,ff

bias_settle:
	mkdir -p build
	printf '%s\n' 'include = "signoff/omel.limits.toml"' '[library]' 'cells = ["bias_ref", "vco_v2i"]' \
		'schematic = "spice/{cell}.spice"' '[[bench]]' 'name = "$@"' \
		'command = "$(PYTHON) benches/$@.py"' 'cell = ["bias_ref", "vco_v2i"]' > build/$@.toml
	signoff sim build/$@.toml $@ --corner $(BIAS_CORNERS) --out build/signoff/$@

# The tuning path is read through the drawn ring at its balance point, as the model bench reads it.
tuning_pole: layout
	mkdir -p build
	printf '%s\n' 'include = "signoff/omel.limits.toml"' '[library]' 'cells = ["bias_ref", "vco_v2i", "vco_ring"]' \
		'schematic = "spice/{cell}.spice"' '[[cell]]' 'name = "vco_ring"' 'layout = "build/layout/vco_ring.gds"' \
		'extracted = "build/layout/vco_ring.spice"' '[[bench]]' 'name = "$@"' \
		'command = "$(PYTHON) benches/$@.py"' 'cell = ["bias_ref", "vco_v2i", "vco_ring"]' > build/$@.toml
	signoff sim build/$@.toml $@ --corner $(BIAS_CORNERS) --out build/signoff/$@

# The spur row is judged at the slow corner, so the plot is made there.
pump:
	signoff sim signoff/omel.toml pump --corner ss
	cp build/signoff/omel.sim.pump/spec/pump/ss/pump_ripple.png doc/pump_ripple.png

# LOOP MODEL
# The model bench writes the parameters at every corner; the committed set is the typical one.
nominal:
	signoff sim signoff/omel.toml model --corner tt --out build/signoff/omel.sim.model.tt; status=$$?; \
	cp build/signoff/omel.sim.model.tt/spec/model/tt/nominal_tt.json omel/nominal_tt.json && exit $$status

phase_noise:
	signoff sim signoff/omel.toml model --corner ss --out build/signoff/omel.sim.model.ss; status=$$?; \
	cp build/signoff/omel.sim.model.ss/spec/model/ss/phase_noise.png doc/phase_noise.png && exit $$status

band_hold:
	signoff sim signoff/omel.toml band_hold --corner tt,ss,ff

# LOOP CHOICE
# The pump's unit count and the filter's R1, C1, R3 and C3, chosen with the loop model from the block figures
# (tuning tables, pump, filter and the V-to-I's pole) of model bench runs at CHOICE_CORNERS. The runs leave the
# noise estimate out. CHOICE_RUNS names folders of earlier runs (model or ring bench) to choose from them alone.
CHOICE_CORNERS ?= tt,ss,ff
CHOICE_OUT     ?= build/signoff/omel.choice
CHOICE_RUNS    ?=

.PHONY: choice
choice:
	@if [ -z "$(CHOICE_RUNS)" ]; then \
		OMEL_MODEL_BLOCKS_ONLY=1 signoff sim -j 1 signoff/omel.toml model --corner $(CHOICE_CORNERS) --out $(CHOICE_OUT); fi; \
	mkdir -p $(dir $(CHOICE_OUT)); $(PYTHON) -m omel.choice $(or $(CHOICE_RUNS),$(CHOICE_OUT)) | tee $(CHOICE_OUT).txt

# QUADRATURE OVER MISMATCH
# The row's 20 samples at each corner, then the systematic and mismatch parts by corner and the
# datasheet plot. QUADRATURE_OUT may name folders of earlier runs to plot them again.
QUADRATURE_OUT ?= build/signoff/omel.sim.quadrature

quadrature:
	signoff sim -j 4 signoff/omel.toml quadrature --corner tt,ss,ff --out $(QUADRATURE_OUT); status=$$?; \
	$(PYTHON) benches/quadrature_plot.py --png doc/quadrature_mismatch.png $(QUADRATURE_OUT) && exit $$status

quadrature_plot:
	$(PYTHON) benches/quadrature_plot.py --png doc/quadrature_mismatch.png $(QUADRATURE_OUT)

# The samples run at the band, vtune and duty-loop start of the corner's nominal run, from
# omel/quadrature_points.json. This remakes it from the nominal search at tt, ss and ff, and
# must be run after any change to the sources in its stamp, or every sample fails.
POINTS_OUT  ?= build/signoff/omel.sim.quadrature_points
POINTS_JOBS ?= 3

quadrature_points: layout
	OMEL_QUADRATURE_SEARCH=1 signoff sim -j $(POINTS_JOBS) signoff/omel.toml quadrature --corner tt,ss,ff --samples 0 \
		--out $(POINTS_OUT); $(PYTHON) benches/quadrature_points.py $(POINTS_OUT) omel/quadrature_points.json

# OUTPUT SEQUENCES
# One target a bench, at tt unless SEQUENCE_CORNERS says otherwise, which copies its tt plot to doc/;
# make -j4 sequences runs them side by side. CI runs them at every corner within the sign-off run.
SEQUENCE_TARGETS := sequence_enable sequence_ratio_step sequence_ref_loss sequence_closing
SEQUENCE_CORNERS ?= tt

sequences: $(SEQUENCE_TARGETS)

$(SEQUENCE_TARGETS): sequence_%:
	signoff sim signoff/omel.toml $* --corner $(SEQUENCE_CORNERS) --out build/signoff/omel.sim.$*; status=$$?; \
	if [ -f build/signoff/omel.sim.$*/spec/$*/tt/sequence_$*.png ]; then \
		cp build/signoff/omel.sim.$*/spec/$*/tt/sequence_$*.png doc/sequence_$*.png; fi; exit $$status

bias_start:
	signoff sim signoff/omel.toml bias_start --corner tt,ss,ff

# Gate arrivals at every corner; CI runs tt alone.
gate_arrivals:
	signoff sim -j 3 signoff/omel.toml gate_arrivals --corner tt,ss,ff --out build/signoff/omel.sim.gate_arrivals

# START-UP
# From enable through band search on transistors, 50 to 67 CPU minutes a corner, outside CI.
STARTUP_CORNERS ?= tt,ss,ff

startup:
	signoff sim -j 3 signoff/sequences/omel_sequences.toml startup --corner $(STARTUP_CORNERS) --out build/signoff/startup

# DATASHEET
# RUN is the folder of a whole sign-off run. Name its commit with COMMIT when it was not made
# from this checkout's HEAD.
RUN    ?= build/signoff/omel
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet.py $(RUN) --commit $(COMMIT) --readme README.md

# CORNER CROSSINGS
# Slow devices cold, fast devices hot at low supply, and each device corner with the other's
# passives. The configuration lies outside signoff/*.toml, so make signoff and CI leave it out.
CROSSINGS_JOBS ?= 2

crossings:
	$(PYTHON) benches/crossings.py --jobs $(CROSSINGS_JOBS)

clean:
	rm -rf build
