PYTHON ?= python3

.PHONY: all rtl tables startup test signoff blocks clean

all: rtl

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) scripts/gmid_tables.py --out build/gmid

startup: rtl
	signoff sim signoff/ldo.toml startup --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/ldo.toml

blocks:
	for corner in tt slow fast; do \
	  signoff sim benches/blocks.toml comparator --corner $$corner && \
	  signoff sim benches/blocks.toml calsw --corner $$corner || exit 1; \
	done

clean:
	rm -rf build spec
