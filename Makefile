# sugarcap_delayline

CONFIG := signoff/delayline.toml
PYTHON ?= python3

.PHONY: all deps rtl layout extract pytest sim smoke crossed signoff test clean

all: rtl

# Python packages named in pyproject.toml, the model's and the tests'
deps: build/deps.stamp

build/deps.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))' \
	  | xargs $(PYTHON) -m pip install --quiet --disable-pip-version-check
	touch $@

# Icarus model of the pointer logic, loaded by d_cosim in every whole-circuit deck
rtl: build/delay_control.vvp

build/delay_control.vvp: rtl/delay_control.sv rtl/delay_control_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Sampler bank GDS from the Magic script
layout: build/layout/sampler_bank.gds

build/layout/sampler_bank.gds: layout/sampler_bank.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# Extracted bank for the whole-circuit benches, fingers merged and small couplings grounded
extract: build/extracted/sampler_bank_merged.spice

build/extracted/sampler_bank.spice: build/layout/sampler_bank.gds circuit/sampler_bank.spice
	signoff extract signoff/sampler_bank.toml sampler_bank

build/extracted/sampler_bank_merged.spice: build/extracted/sampler_bank.spice scripts/merge_extraction.py
	$(PYTHON) scripts/merge_extraction.py $< $@

pytest: deps rtl
	$(PYTHON) -m pytest -q

# Delay at tt: delay errors at codes 8 and 16, latency, SNDR and HD3
sim: deps rtl extract
	signoff sim $(CONFIG) delay --corner tt

smoke: deps rtl extract
	signoff sim $(CONFIG) smoke --corner tt

# Each block's shortest bench at the seven crossings of the specified range that
# crossed/delayline.toml declares as corners, outside CI, with the extracted bank. Two
# simulations run at a time, because the smoke runs hold about 2 GB each.
crossed: deps rtl extract
	signoff sim -j 2 --out build/crossed crossed/delayline.toml \
	  cmloop startup frontend resetsweep bank_track crosspath smoke

# Every configuration in signoff/, the locked limits files aside. The whole circuit takes
# six runs at once. The three trim samples take a slot each and run two simulations each,
# so nine whole-circuit simulations run at once, and the trim ones hold about 2.5 GB with
# their mismatch draws against 2 GB for the others, which fills the memory. The sampler
# bank's configuration simulates the bank alone and starts at once. A configuration of the
# whole circuit at a crossed corner waits for the simulations to reach seven (at most ten
# minutes), then starts once fewer than seven have run for a minute, which is after the trim
# samples end. A seventh slot made every simulation
# about 17 % slower (4.8 against 4.1 s of wall time per simulated ns), which more than ate
# what it gained.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BANK_CONFIGS := signoff/sampler_bank.toml
WHOLE_CONFIGS := $(filter-out $(CONFIG) $(BANK_CONFIGS),$(CONFIGS))
BLOCK_CONFIGS := $(BANK_CONFIGS) $(WHOLE_CONFIGS)

signoff: deps rtl extract
	@mkdir -p build; status=0; pids=""; \
	for config in $(BANK_CONFIGS); do \
	  signoff run -j 1 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	( polls=0; \
	  while [ $$polls -lt 60 ] && [ $$(pgrep -c -x ngspice) -lt 7 ]; do \
	    sleep 10; polls=$$((polls + 1)); \
	  done; \
	  quiet=0; \
	  while [ $$quiet -lt 6 ]; do \
	    sleep 10; \
	    if [ $$(pgrep -c -x ngspice) -lt 7 ]; then quiet=$$((quiet + 1)); else quiet=0; fi; \
	  done; \
	  for config in $(WHOLE_CONFIGS); do \
	    echo "signoff run $$config: started" >&2; \
	    signoff run -j 1 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || exit 1; \
	  done ) & \
	pids="$$pids $$!"; \
	echo "signoff run $(CONFIG)"; \
	signoff run -j 6 $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "signoff run $$config"; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "open items in signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
