# RSC-LPF delta-sigma modulator

CONFIG := signoff/modulator.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := loop quantizer clocks cmfb noise startup

.PHONY: all test unit signoff layout $(BENCHES) clean

# convert a -6 dBFS sine at typical
all: loop

# run one bench at one corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# draw the core blocks from the kit's PCells
LAYOUTS := rsc_lpf gmc_integrator
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	klayout -zz -rd output=$@ -r $<

# run the measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# sign off every configuration
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "make: open items in signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit layout signoff

clean:
	rm -rf build
