# Autsac comparator channel

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/autsac.toml
CORNER ?= tt

MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic layout flow requirements run test lock fullramp bench crossings drawn plots layout-plot clean

all: logic layout

logic: build/logic/autsac_ctrl_cosim.vvp

# The gain chain's layout, drawn by Magic from layout/autsac_chain.tcl with the kit's device generators
layout: build/layout/autsac_chain.gds

build/layout/autsac_chain.gds: layout/autsac_chain.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/autsac_chain.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep "Magic DRC errors" build/layout/magic.log
	test -s $@

# The control logic through the stock OpenROAD flow on sky130hd, with its slacks and violations
flow:
	sh flow/run.sh

# Python packages of the measurement scripts and plots
# No pip cache is kept, so an empty or unwritable HOME is no hindrance.
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

build/logic/autsac_ctrl_cosim.vvp: rtl/autsac_ctrl.sv benches/logic/autsac_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Four conversions at the typical corner, printing each code and its error
run: requirements logic layout
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# Measurement tests, and every sign-off configuration whole. The tests run on one core beside the
# sign-off, their output kept apart, and either failing fails the target.
test: requirements logic layout
	mkdir -p build
	$(PYTHON) -m pytest -q -p no:cacheprovider tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || { status=1; break; }; \
	done; \
	wait $$tests || { echo "measurement tests failed:"; cat build/pytest.log; exit 1; }; \
	echo "measurement tests:"; tail -1 build/pytest.log; \
	exit $$status
	@echo "signoff/pending:"
	@cat signoff/pending

# One bench at one corner, for example make bench BENCH=delay CORNER=ss_hot
bench: requirements logic layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Window against full-ramp conversion near code 1000
fullramp: requirements logic layout
	$(SIGNOFF) sim $(CONFIG) fullramp --corner $(CORNER)

# Each block's short benches at the crossings of supply, temperature, process and passives, outside CI
CROSSINGS := ss_198_cold,ss_198_hot,ff_162_cold,ff_162_hot,sf_cold,ss_lowrc_cold,ff_highrc_hot
crossings: requirements logic
	$(SIGNOFF) sim benches/crossings.toml chain stage_bias stability sampler stagger latch --corner $(CROSSINGS) --samples 0 --out build/crossings

# The channel's benches on the drawn chain's extraction, outside CI, for example
# make drawn DRAWN="delay tztest" CORNER=tt
DRAWN ?= chain tztest delay convert stagger
drawn: requirements logic layout
	$(SIGNOFF) sim benches/drawn.toml $(DRAWN) --corner $(CORNER) --out build/drawn

# Plots of the last sign-off run, written to doc/
plots: requirements
	$(PYTHON) doc/plots.py build/signoff/autsac/spec

# The layout's picture for the documents, with KLayout's Python module
layout-plot: layout
	$(PYTHON_EXE) doc/layout_png.py build/layout/autsac_chain.gds doc/layout.png

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
