# tumctsd build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/tumctsd.toml

.PHONY: all build layout unit check signoff top crossings clean

all: build

build: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# first integrator GDS under build/layout, and its picture
layout:
	$(PYTHON_EXE) layout/int1.py build/layout doc/int1_layout.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# what CI runs
check: build layout unit signoff

# the whole circuit at typical: SNDR, power and a PSD plot
top: build
	signoff sim $(CONFIG) top --corner tt
	$(PYTHON) scripts/plot_psd.py build/signoff/tumctsd.sim.top/spec/top/tt/top_dout.dat.counts doc/psd_top_tt.png

clean:
	rm -rf build
