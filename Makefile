# sugarcap_delayline

CONFIG := signoff/delayline.toml
PYTHON ?= python3

.PHONY: all rtl layout extract pytest sim smoke crossed signoff test clean

all: rtl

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

pytest:
	$(PYTHON) -m pytest -q

# Delay at tt: delay errors at codes 8 and 16, latency, SNDR and HD3
sim: rtl extract
	signoff sim $(CONFIG) delay --corner tt

smoke: rtl extract
	signoff sim $(CONFIG) smoke --corner tt

# Each block's shortest bench at crossed corners of process, supply, temperature and passives,
# outside CI, on the schematics. About 90 minutes with three ngspice runs at a time.
crossed: rtl
	$(PYTHON) scripts/crossed_corners.py

# Every configuration in signoff/, the locked limits files aside. The whole circuit takes
# six runs at once. The three trim samples take a slot each and run two simulations each,
# so at most nine whole-circuit simulations of 2 GB run beside the drawn blocks' own
# configurations, which run on one slot each and print their logs at the end. A seventh
# slot made every simulation about 17 % slower (4.8 against 4.1 s of wall time per simulated ns),
# which more than ate what it gained.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: rtl extract
	@mkdir -p build; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run -j 1 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	echo "signoff run $(CONFIG)"; \
	signoff run -j 6 $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "signoff run $$config"; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
