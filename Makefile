# Autsac comparator channel

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/autsac.toml
CORNER ?= tt

.PHONY: all logic requirements run test lock fullramp bench crossings plots clean

all: logic

logic: build/logic/autsac_ctrl_cosim.vvp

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
run: requirements logic
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# Measurement tests, then every sign-off configuration whole
test: requirements logic
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# One bench at one corner, for example make bench BENCH=delay CORNER=ss_hot
bench: requirements logic
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Window against full-ramp conversion near code 1000
fullramp: requirements logic
	$(SIGNOFF) sim $(CONFIG) fullramp --corner $(CORNER)

# Each block's short benches at the crossings of supply, temperature, process and passives, outside CI
CROSSINGS := ss_198_cold,ss_198_hot,ff_162_cold,ff_162_hot,sf_cold,ss_lowrc_cold,ff_highrc_hot
crossings: requirements logic
	$(SIGNOFF) sim benches/crossings.toml chain stability sampler stagger latch --corner $(CROSSINGS) --samples 0 --out build/crossings

# Plots of the last sign-off run, written to doc/
plots: requirements
	$(PYTHON) doc/plots.py build/signoff/autsac/spec

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
