PYTHON  ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := $(wildcard rtl/*.sv)

.PHONY: all rtl test signoff check loop loop85 ring pending clean

all: rtl

# LOGIC
rtl: build/rtl/mash11.vvp build/rtl/synth.log

build/rtl/mash11.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/synth.log: $(RTL)
	mkdir -p $(@D)
	yosys -q -l $@ -p "read_slang $(RTL); synth -top mash11; check -assert; stat"

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff:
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

ring:
	signoff sim signoff/omel.toml ring --corner tt
	cp build/signoff/omel.sim.ring/spec/ring/tt/tuning_curves.png doc/tuning_curves.png

clean:
	rm -rf build
