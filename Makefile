# tumctsd build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/tumctsd.toml
CORNER ?= tt
SCRATCH := build/scratch

.PHONY: all build layout unit check signoff rtl flow model model-check top top-mismatch top-duty long model-duty powerup crossings datasheet clean

all: build

build: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# both integrators' and the quantizer's GDS under build/layout, their pictures, and the wire loads
# in circuits/*_wires.spice
layout:
	$(PYTHON_EXE) layout/int1.py build/layout doc/int1_layout.png
	$(PYTHON_EXE) layout/int2.py build/layout doc/int2_layout.png
	$(PYTHON_EXE) layout/quantizer.py build/layout doc/quantizer_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration, the short ones for the drawn blocks alongside the long one. Each
# run's failure fails the target.
signoff: build layout
	mkdir -p build
	status=0; \
	signoff run signoff/int1.toml > build/signoff_int1.log 2>&1 & int1=$$!; \
	signoff run signoff/int2.toml > build/signoff_int2.log 2>&1 & int2=$$!; \
	signoff run signoff/quantizer.toml > build/signoff_quantizer.log 2>&1 & quantizer=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$int1 || status=$$?; \
	wait $$int2 || status=$$?; \
	wait $$quantizer || status=$$?; \
	echo; echo "signoff run signoff/int1.toml:"; cat build/signoff_int1.log; \
	echo; echo "signoff run signoff/int2.toml:"; cat build/signoff_int2.log; \
	echo; echo "signoff run signoff/quantizer.toml:"; cat build/signoff_quantizer.log; \
	exit $$status

# cal_sar's testbench and reset test, and its OpenROAD flow (logs under build/rtl and build/flow)
rtl:
	sh tests/rtl/run.sh

flow:
	sh flow/run.sh

# what CI runs
check: build layout unit signoff

# The model at typical with its block parameters from transistors: SNDR, the output spectrum and
# SNDR against input amplitude
model: build layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model_tt
	$(PYTHON) model/run.py build/signoff/model_tt/spec/model/tt/model_params.json \
		--plot-spectrum build/model_spectrum_tt.png --plot-sweep build/model_sweep_tt.png

# The model bench at typical on two mismatch samples, each sample's retiming deck beside its other
# block decks (MODEL_JOBS=2, or 1 to run one deck a sample); the planted DAC1 unit fault is judged
# by this run
MODEL_JOBS ?= 2

model-check: build layout
	MODEL_JOBS=$(MODEL_JOBS) signoff sim $(CONFIG) model --corner tt --samples 2 --out build/signoff/model_check

# The whole circuit at one corner (make top CORNER=ss): SNDR, power and a PSD plot. The plot is
# drawn even when a row is missed, which signoff sim reports by its exit status.
top: build layout
	status=0; \
	signoff sim $(CONFIG) top --corner $(CORNER) --out build/signoff/top_$(CORNER) || status=$$?; \
	$(PYTHON) scripts/plot_psd.py build/signoff/top_$(CORNER)/spec/top/$(CORNER)/top_dout.dat.counts \
		doc/psd_top_$(CORNER).png || status=1; \
	exit $$status

# the top bench at tt with mismatch, two fixed seeds
top-mismatch: build layout
	$(PYTHON) scripts/scratch_config.py mismatch $(SCRATCH)/top_mismatch.toml --bench top --samples 2
	status=0; \
	signoff sim $(SCRATCH)/top_mismatch.toml top --corner tt -j 2 --out build/signoff/top_mismatch || status=$$?; \
	$(PYTHON) scripts/figure_table.py build/signoff/top_mismatch/spec top || status=1; \
	exit $$status

# the top bench at tt at both ends of the clock's specified duty-cycle range
DUTY_RANGE := 0.45,0.55

top-duty: build layout
	status=0; \
	signoff sim $(CONFIG) top --corner tt --at duty=$(DUTY_RANGE) -j 2 --out build/signoff/top_duty || status=$$?; \
	$(PYTHON) scripts/figure_table.py build/signoff/top_duty/spec top || status=1; \
	exit $$status

# the model at both ends of that range and at 50%, on every parameter file of a finished run
model-duty:
	status=0; \
	for params in $(SPEC)/model/*/model_params.json; do \
		for duty in 0.45 0.5 0.55; do \
			echo "$$params duty $$duty"; \
			$(PYTHON) model/run.py $$params --duty $$duty || status=1; \
		done; \
	done; \
	exit $$status

# The whole circuit at tt on the top bench's input over 2048 samples, 32 bins in band, beside the
# model on the same record with its tt parameters: the PSD in band and by octave from 1 to 32 MHz.
# One record's octave levels scatter by 1 to 2 dB with the tone's starting phase, so the model's
# same record at 64 phases is printed beside them. Both simulations run at once, and the
# comparison is printed even when one of them reports a missed figure.
LONG := build/signoff/top_long

long: build layout
	$(PYTHON) scripts/scratch_config.py long $(SCRATCH)/long.toml
	status=0; \
	signoff sim $(SCRATCH)/long.toml top_long --corner tt --out $(LONG) > build/top_long.log 2>&1 & top=$$!; \
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model_tt || status=$$?; \
	wait $$top || status=$$?; \
	cat build/top_long.log; \
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) model/run.py build/signoff/model_tt/spec/model/tt/model_params.json \
		--clocks 2048 --tone-bin 10 --top-record build/top_long_model.counts --phases 64 || status=1; \
	$(PYTHON) benches/measure.py bands $(LONG)/spec/top_long/tt/top_long_dout.dat.counts build/top_long_model.counts \
		--tone-bin 10 --band-bin 32 --spread build/top_long_model.counts.phases || status=1; \
	exit $$status

# power-up from a supply ramp at ss, to a calibrated and decimated output
powerup: build layout
	$(PYTHON) scripts/scratch_config.py powerup $(SCRATCH)/powerup.toml
	signoff sim $(SCRATCH)/powerup.toml powerup --corner ss --out build/signoff/powerup

# Each block's shortest bench at the crossings, which are extra corners of a configuration
# written under build/, because CI runs every configuration in signoff/. The table of figures
# is written even when signoff sim fails there, and the target still fails. signoff sim takes no
# single sample: --samples 0 runs the cal bench once on the nominal models, which rows of the
# scratch configuration judge in place of the locked ones.
CROSSING_BENCHES := comp retime loop1 loop2 noise startup cal
CROSSING_CORNERS := ss_hot,ff_low_supply,ss_low_passives,ff_high_passives
JOBS ?= 3

crossings: build layout
	$(PYTHON) scripts/scratch_config.py crossings $(SCRATCH)/crossings.toml
	status=0; \
	signoff sim $(SCRATCH)/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out build/signoff/crossings || status=$$?; \
	$(PYTHON) scripts/figure_table.py build/signoff/crossings/spec $(CROSSING_BENCHES) > build/crossings.md || status=1; \
	cat build/crossings.md; \
	exit $$status

# Datasheet table and curves from a finished signoff run, for example
#   make datasheet RUN=".ci/run in a fresh clone, 2026-12-21 11:40" SKIP="model"
# SPEC is the run's spec folder, and each bench named in SKIP is left out and said so.
SPEC ?= build/signoff/tumctsd/spec
RUN ?=
SKIP ?=

# RUN reaches the script through the environment, so that the shell never reads backquotes in it.
export RUN

datasheet:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) scripts/datasheet.py $(SPEC) --run "$$RUN" $(SKIP:%=--skip %)

clean:
	rm -rf build
