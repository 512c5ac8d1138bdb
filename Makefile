# make        builds every layout and netlist and signs them off (primitives, then the channel)
# make test   runs the unit tests, then the same build and sign-off
# make images renders the datasheet pictures of doc/primitives.rst
# make mc SAMPLES=N runs N mismatch samples of the ac and spread testbenches at tt
# make nodeset writes the testbenches' nodeset files again from the ac testbench at 3.0, 3.3 and 3.6 V
# make long   runs signoff/channel_long.toml (the servo's leakage, 20 ns stress cases, the full-length recon and its noise check) and draws doc/images/recon.png

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS) --output-sync=target

CELLS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' design/sweeps.toml)
GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
SOURCES := $(shell find verlay -name '*.py') design/sweeps.toml
BLOCKS := preamp bias conveyor channel
BLOCK_SPICE := $(BLOCKS:%=build/spice/%.spice)
IMAGES := diff_pair_p_w4_l2_f4_d2 guard_ring_both_30x30 cascode_mirror_n_w2_l15_2to2 mim_array_u5_r2_c2_d pseudo_resistor_w0p3_l0p45_s2

.PHONY: all build signoff test unit images nodeset mc long clean

all: signoff

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build: $(GDS) $(SPICE) $(BLOCK_SPICE)

$(BLOCK_SPICE) &: $(SOURCES) design/channel.toml | $(VENV)/ready
	$(PY) -m verlay.blocks

build/gds/%.gds build/spice/%.spice: $(SOURCES) | $(VENV)/ready
	$(PY) -m verlay.build $*

signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/channel.toml

unit: | $(VENV)/ready
	$(PY) -m pytest -q tests

# unit tests first, so that a broken generator stops before the slow sign-off
test: unit
	$(MAKE) --no-print-directory signoff

images: $(IMAGES:%=doc/images/%.png)

doc/images/%.png: build/gds/%.gds | $(VENV)/ready
	$(PY) -m verlay.render $< $@

SAMPLES ?= 40
mc: $(BLOCK_SPICE)
	signoff sim signoff/channel.toml ac spread --schematic --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/signoff/mc

# after every change of the cells' nets: Newton's start for the ac, noise and loop testbenches
NODESET_OP := build/signoff/vdd/spec/ac/tt_vdd_%/operating_point.txt
# signoff sim exits 1 when a row misses at 3.0 or 3.6 V, since the DC windows are set for 3.3 V;
# benches/nodeset.py then fails on any operating point that is missing or garbled
nodeset: $(BLOCK_SPICE)
	-signoff sim signoff/channel.toml ac --schematic --corner tt --samples 0 --at vdd=3.0,3.3,3.6 --out build/signoff/vdd
	python3 benches/nodeset.py $(subst %,3.3,$(NODESET_OP)) --low $(subst %,3.0,$(NODESET_OP)) --high $(subst %,3.6,$(NODESET_OP)) -o benches/channel.nodeset
	python3 benches/loop_nodeset.py
	python3 benches/scan_nodeset.py

# The noise run's density is the one set in signoff/channel_long.toml, the
# noise testbench's input density at 100 kHz at tt.
LONG := build/signoff/channel_long/spec
NOISE_DENSITY := 19.87e-9
long: $(BLOCK_SPICE) | $(VENV)/ready
	$(VENV)/bin/pip install --quiet -e '.[plot]'
	signoff run signoff/channel_long.toml
	bandwidth=$$(python3 -m verlay.measure.noise $(LONG)/noise/tt | sed -n 's/^noise_bw_hz = //p') && \
	python3 -m verlay.measure.recon_noise $(LONG)/recon/tt_*noise_density* $(LONG)/recon/tt_frames_20* \
		--density $(NOISE_DENSITY) --bandwidth "$$bandwidth"
	cp $(LONG)/recon/tt_frames_20/recon_samples.txt doc/runs/recon_samples_tt.txt
	$(PY) doc/runs/plot_recon.py doc/runs/recon_samples_tt.txt doc/images/recon.png

clean:
	rm -rf build
