# Essaline benches and checks. Each bench target runs one bench at the
# typical corner through the sign-off tool; CORNER= picks another.

CONFIG := signoff/essaline.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test signoff lock lock-full ring tuning sampler ringstart pfdcp refbuf div phbuf unit clean

all: test

# one bench at one corner
lock ring sampler ringstart:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# block benches
pfdcp refbuf div phbuf:
	signoff sim benches/blocks.toml $@ --corner $(CORNER)

# every band over seven control voltages, plotted to doc/tuning_curves.png
tuning:
	signoff sim benches/tuning.toml tuning --corner $(CORNER)

# whole loop on transistors from preset, about 70 minutes at tt
lock-full:
	signoff sim benches/full.toml lock_full --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "Open items:"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
