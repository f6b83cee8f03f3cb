# RSC-LPF delta-sigma modulator

CONFIG := signoff/modulator.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := loop quantizer clocks cmfb noise startup

.PHONY: all test unit signoff $(BENCHES) clean

# convert a -6 dBFS sine at typical
all: loop

# run one bench at one corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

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

test: unit signoff

clean:
	rm -rf build
