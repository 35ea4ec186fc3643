# ------------------------------------------------------------------------------
# Makefile : build, unit tests and sign-off of coeffshift
# ------------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)/model

.PHONY: all test build channel unit signoff lane pending trim-timing crossed clean

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: channel

# The committed netlist must equal a fresh generation.
channel:
	mkdir -p build
	tclsh channel/channel.tcl > build/channel.spice.new
	cmp channel/channel.spice build/channel.spice.new || { echo "channel/channel.spice differs from channel/channel.tcl's output"; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
	    code=$$?; \
	    cat build/signoff-$$(basename $$config .toml).log; \
	    last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	    case "$$last" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "signoff on $$config ended: $$last (exit $$code)"; status=1 ;; \
	    esac; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending (what is not met yet)"
	@cat signoff/pending

test: build unit signoff pending

# The lane at the typical corner, with its block runs and training.
lane: build
	signoff sim signoff/coeffshift.toml lane --corner tt

# Two trim samples at ss_hot against the bench's budget of 20 CPU-minutes a
# corner for 20 samples.
TRIM_SAMPLES  := 2
TRIM_BUDGET_S := 60

trim-timing:
	mkdir -p build
	signoff sim signoff/coeffshift.toml trim --corner ss_hot --samples $(TRIM_SAMPLES) -j 2 --out build/trim-timing
	tclsh tools/trim_timing.tcl build/trim-timing $(TRIM_SAMPLES) $(TRIM_BUDGET_S)

# Block benches at the crossed corners of signoff/crossed/crossed.toml, which
# CI does not run. doc/crossed_corners.rst records the results.
CROSSED_BENCHES := channel dac delay slicer cal trim

crossed: build
	signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) -j 2 --out build/crossed

clean:
	rm -rf build
