# ------------------------------------------------------------------------------
# Makefile : build, unit tests and sign-off of coeffshift
# ------------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)/model

.PHONY: all test build channel unit signoff lane aperture pattern pending clean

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

# The slicers' sampling instants at the typical corner.
aperture: build
	signoff sim signoff/coeffshift.toml aperture --corner tt

# Energy with DQ held at all ones and at all zeros, typical corner.
pattern: build
	signoff sim signoff/coeffshift.toml pattern --corner tt

clean:
	rm -rf build
