# sugarcap_delayline

CONFIG := signoff/delayline.toml
PYTHON ?= python3

.PHONY: all rtl pytest sim smoke signoff test clean

all: rtl

# Icarus model of the pointer logic, loaded by d_cosim in every whole-circuit deck
rtl: build/delay_control.vvp

build/delay_control.vvp: rtl/delay_control.sv rtl/delay_control_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

pytest:
	$(PYTHON) -m pytest -q

# Delay at tt: delay errors at codes 8 and 16, latency, SNDR and HD3
sim: rtl
	signoff sim $(CONFIG) delay --corner tt

smoke: rtl
	signoff sim $(CONFIG) smoke --corner tt

# Every configuration in signoff/, the locked limits files aside. Seven runs at once, three
# of them trim samples with two simulations each, stay within 24 GB at about 2 GB a run.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j 7 $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
