# Essaline benches and checks. Each bench target runs one bench at the
# typical corner through the sign-off tool; CORNER= picks another.

CONFIG := signoff/essaline.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test signoff lock lock-full ring tuning sampler ringstart pfdcharge model agree merge sampler_load spacing pfdcp refbuf div phbuf unit clean cosim synth logic noise phase-noise flow

all: test

# one bench at one corner
lock: cosim layout
lock-full ring ringstart spacing model agree merge tuning noise phase-noise: layout
lock ring sampler ringstart pfdcharge model agree merge sampler_load:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# mismatch samples of the spacing bench at tt
spacing:
	signoff sim $(CONFIG) spacing --corner tt --samples 20

# block benches
pfdcp refbuf div phbuf:
	signoff sim benches/blocks.toml $@ --corner $(CORNER)

# every band over seven control voltages, plotted to doc/tuning_curves.png
tuning:
	signoff sim benches/tuning.toml tuning --corner $(CORNER)

# noise sources of the jitter estimate at one corner, about 20 minutes
noise:
	signoff sim benches/noise.toml noise --corner $(CORNER)

# output phase noise by source at ss, the jitter budget's corner, to doc/phase_noise.png;
# the model bench's fit takes most of its hour
phase-noise:
	signoff sim benches/noise.toml phase_noise --corner ss_1v71_105c

# whole loop on transistors from preset, about 70 minutes at tt
lock-full:
	signoff sim benches/full.toml lock_full --corner $(CORNER)

# ctrl as a d_cosim library for ngspice, then a short deck that runs it to lock
COSIM := build/cosim/ctrl_cosim.so

cosim: $(COSIM)
	ngspice -b benches/logic/cosim_load.sp > build/cosim/load.log 2>&1
	@awk '$$2 == "=" {v[$$1] = $$3} END { \
	  ok = v["preset_v"] > 1.7 && v["n3_v"] > 1.7 && v["en_v"] != "" && v["en_v"] < 0.1 && \
	    v["pd_v"] != "" && v["pd_v"] < 0.1 && v["refon_min"] > 1.7 && \
	    v["pdph_fall"] > 0.23e-6 && v["pdph_fall"] < 0.25e-6 && \
	    v["release_at"] > 1.3e-6 && v["release_at"] < 1.5e-6 && \
	    v["lock_at"] > 2.6e-6 && v["lock_at"] < 2.8e-6 && v["b2_v"] > 1.7 && v["b0_v"] > 1.7; \
	  print "cosim_loaded = " ok; exit !ok}' build/cosim/load.log

# vlnggen names the library after a .v source, and ours are .sv, so it comes out as .so
$(COSIM): rtl/ctrl.sv rtl/clock_gate.sv rtl/ctrl_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module ctrl_cosim \
	  ../../rtl/ctrl_cosim.sv ../../rtl/ctrl.sv ../../rtl/clock_gate.sv > vlnggen.log 2>&1
	@if grep -q -e '-march=native' build/cosim/vlnggen.log; then \
	  echo "the d_cosim build used -march=native" >&2; exit 1; fi
	mv build/cosim/.so $@

# logic bench outside the sign-off tool: Icarus reset test and the cocotb cases
logic:
	$(PYTHON) -m essaline.logicbench

# ctrl through the stock OpenROAD flow into build/flow, 10 to 13 minutes on two threads
flow:
	$(PYTHON) -m essaline.flowbench

# synthesis check of ctrl: no latches, no warnings; the kit's clock gate is
# read from its Liberty as a black box
HD_TYPICAL := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(HD_TYPICAL); read_slang rtl/ctrl.sv; synth -top ctrl; check -assert; stat"
	@if grep -i -E 'latch inferred|^warning' build/synth/yosys.log; then exit 1; fi

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: cosim layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "Open items:"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build

# drawn vco block, and a picture of it for the documents
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: build/gds/vco.gds

build/gds/vco.gds: layout/vco.py
	$(LAYOUT_PYTHON) layout/vco.py

layout-png: build/gds/vco.gds
	klayout -zz -r layout/png.py

# every block's shortest bench at the four crossings, one run at a time, about 2 hours
CROSSINGS := ss_1v71_m40c ff_1v71_105c ss_1v71_105c_rc_low ff_1v89_m40c_rc_high

.PHONY: crossings

crossings: layout
	@set -e; for corner in $(CROSSINGS); do \
	  for bench in start ringstart; do \
	    signoff sim benches/ring_crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench-$$corner; \
	  done; \
	  for bench in phbuf div refbuf pfdcp pfdcharge sampler sampler_load startup lpf; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench-$$corner; \
	  done; \
	done

# block diagram of the datasheet
.PHONY: block-diagram

block-diagram:
	$(PYTHON) doc/block_diagram.py
