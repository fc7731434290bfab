# Autsac comparator channel

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/autsac.toml
CORNER ?= tt

.PHONY: all logic run test lock fullramp bench plots clean

all: logic

logic: build/logic/autsac_ctrl_cosim.vvp

build/logic/autsac_ctrl_cosim.vvp: rtl/autsac_ctrl.sv benches/logic/autsac_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Three conversions at the typical corner, printing each code and its error
run: logic
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# Measurement tests, then every sign-off configuration whole
test: logic
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# One bench at one corner, for example make bench BENCH=delay CORNER=ss_hot
bench: logic
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Window against full-ramp conversion near code 1000
fullramp: logic
	$(SIGNOFF) sim $(CONFIG) fullramp --corner $(CORNER)

# Plots of the last sign-off run, written to doc/
plots:
	$(PYTHON) doc/plots.py build/signoff/autsac/spec

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
