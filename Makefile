# RSC-LPF delta-sigma modulator

CONFIG := signoff/modulator.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := loop loop_dc quantizer clocks cmfb noise startup c1_codes offset model agree selftest logic flow

.PHONY: all test unit signoff layout extracted $(BENCHES) crossings curves typical-params clean

# convert a -6 dBFS sine at typical
all: loop

# run one bench at one corner, on the extracted core
$(BENCHES): extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# draw the core blocks from the kit's PCells
LAYOUTS := rsc_lpf gmc_integrator
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS:%=build/gds/%.gds)

# Give each run its own temp folder, because the kit's PCell library writes and then deletes
# a fixed file there, and parallel runs (the fault copies) race for it.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -rd output=$@ -r $<

# extract the drawn blocks and merge their identical fingers for simulation
# Magic lists every finger as a device of its own, which made the loop bench over 30 minutes a corner.
extracted: $(LAYOUTS:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds signoff/%.toml
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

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

test: unit extracted signoff

# run the block benches once at the crossed corners, outside sign-off
crossings: extracted
	@echo "make: crossings at ss_bcs_cold, ff_wcs_hot and ss_wcs_hot"
	@status=0; \
	signoff sim crossings/crossings.toml quantizer clocks cmfb startup noise -j 3 --out build/crossings || status=1; \
	echo "make: crossings rows"; cat build/crossings/spec/table.md || status=1; \
	echo "make: crossings figures"; $(PYTHON) crossings/tables.py || status=1; \
	exit $$status

# regenerate the model tests' typical parameters from the tt block simulations
typical-params: extracted
	$(PYTHON) benches/write_typical_params.py

# draw the datasheet's curves from the model parameters of the last sign-off run
curves:
	$(PYTHON) doc/curves.py

clean:
	rm -rf build
