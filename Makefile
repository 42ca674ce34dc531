# towchop: chopper-stabilised capacitively coupled instrumentation amplifier

# Python packages live in a virtual environment under build/, which works both
# where python3 is the distribution's own (pip refused) and where it is pip-writable.
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PACKAGES := numpy matplotlib pytest gdstk klayout

CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup cells layout rules extract tables demo test pytest signoff r2 e1 clean

all: cells test

setup: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV) || \
		{ apt-get install -y -qq python3-venv && python3 -m venv --system-site-packages $(VENV); }
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

cells: setup
	$(PYTHON) scripts/capnet.py

layout: setup
	$(PYTHON) layout/core.py

# own measurement of LU.b and the wide-metal spacing rules on the drawn core
rules: layout
	$(PYTHON) scripts/rules.py build/gds/chop_in.gds build/gds/chop_fb.gds build/gds/capnet.gds build/gds/stage1.gds build/gds/cmfb.gds

tables: setup
	$(PYTHON) -m towchop.tables --corner all --out tables

DRAWN := chop_in chop_fb capnet stage1 cmfb

extract: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

demo: extract
	$(PYTHON) -m towchop.demo --extracted

pytest: setup
	$(PYTHON) -m pytest -q tests

# Each configuration's wall and CPU time, its children's included, goes to the log.
signoff: setup layout logic-cosim
	@mkdir -p build
	@set -o pipefail; for config in $(SIGNED); do \
		echo "== signoff run $$config"; \
		TIMEFORMAT="== $$config: %R s wall, %U s user, %S s system"; \
		time { signoff run $$config | tee build/signoff.$$(basename $$config .toml).log; } || exit 1; \
		tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: cells layout rules logic-cosim pytest signoff

clean:
	rm -rf build

# R2: ripple with a 10 Mohm bleed in place of the pseudo-resistors, 4 ms at tt on
# one offset sample (run `signoff sim signoff/towchop.toml offset --corner tt --samples 8` first)
R2_SAMPLE ?= build/signoff/towchop.sim.offset/spec/offset/tt_temp_-40_sample_5
r2:
	$(PYTHON) scripts/r2_ripple.py $(R2_SAMPLE) --folder build/r2

# E1: the worst sample of make spreads at +10 mV and ss_cold, 1 ms through the bleed
E1_SAMPLE ?= $(REC)/offset24/spec/offset/tt_temp_27.0_sample_19
e1:
	$(PYTHON) scripts/r2_ripple.py $(E1_SAMPLE) --corner ss_cold --vin 0.01 --stop 1m --folder $(REC)/e1

# recorded block runs, outside CI
REC ?= /tmp/towchop_rec
JOBS ?= 4
CROSSINGS := ss_high_hot,ff_low_cold,ff_low_hot,sf,fs,tt_low_hot,tt_high_cold,ss_low_hot

.PHONY: r3 r5 stress clkgen crossings crossings-cells spreads recovery f5 rrl-off power-down

crossings: setup layout logic-cosim
	signoff sim runs/crossings.toml gain supply startup --corner $(CROSSINGS) -j $(JOBS) --out $(REC)/crossings
	for cell_bench in chop_in:chop_in chop_fb:chop_fb capnet:ratio stage1:gain cmfb:cm_gm; do \
		cell=$${cell_bench%%:*}; bench=$${cell_bench#*:}; \
		signoff sim runs/$$cell.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out $(REC)/crossings_$$cell || exit 1; \
	done

# the drawn cells' own rows only, at the crossings
crossings-cells: setup layout
	for cell_bench in chop_in:chop_in chop_fb:chop_fb capnet:ratio stage1:gain cmfb:cm_gm; do \
		cell=$${cell_bench%%:*}; bench=$${cell_bench#*:}; \
		signoff sim runs/$$cell.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out $(REC)/crossings_$$cell || exit 1; \
	done

spreads: setup layout
	signoff sim signoff/towchop.toml offset --corner tt --samples 24 --at temp=27 -j $(JOBS) --out $(REC)/offset24
	signoff sim runs/spreads.toml gain --corner tt --samples 8 -j $(JOBS) --out $(REC)/gain8

clkgen: extract
	for corner in tt ss_cold ff_hot; do \
		$(PYTHON) -m towchop.blocks clkgen --corner $$corner --extracted --folder $(REC)/clkgen_$$corner || exit 1; \
	done

# ripple-reduction loop: recovery after a full-scale step, and rrl_int's inputs under 1 pA of leakage (F5)
recovery: setup layout
	signoff sim runs/recovery.toml recovery --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(REC)/recovery

# the 24 offset runs with rrl_en low, for the ripple with the loop off
rrl-off: setup layout
	signoff sim signoff/towchop.toml offset --corner tt --samples 8 --at temp=-40,27,105 --at rrl=0 -j $(JOBS) --out $(REC)/rrl_off

# power-down: clkgen's pd path on ramps of 10 us and 10 ms, the wake's bias and stage currents,
# and the pulls' leakage and vcmo while running
power-down: setup
	for corner in tt ss_cold ff_hot; do \
		$(PYTHON) -m towchop.blocks clkgen_pd --corner $$corner --folder $(REC)/clkgen_pd_$$corner || exit 1; \
		$(PYTHON) -m towchop.blocks wake --corner $$corner --folder $(REC)/wake_$$corner || exit 1; \
		$(PYTHON) -m towchop.blocks pd_running --corner $$corner --folder $(REC)/pd_running_$$corner || exit 1; \
	done

f5: setup
	$(PYTHON) -m towchop.blocks rrl_int_leak --corner ff_hot --folder $(REC)/f5_ff_hot

r3:
	$(PYTHON) -m towchop.blocks stage1_noise --corner ff_hot --folder $(REC)/stage1_noise_ff_hot

r5:
	$(PYTHON) -m towchop.blocks stage1_vcmi --corner ss_cold --folder $(REC)/stage1_vcmi_ss_cold

stress:
	$(PYTHON) scripts/stress.py --folder $(REC)/stress_ff_hot

# chop_ctrl's gate-level netlist, compiled for d_cosim in the start-up bench, and typed
# out as the kit's standard cells for the transistor-level start-up and R4 records
.PHONY: logic-cosim logic-netlist startup-cells r4 r4-nominal r4-sample
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
logic-cosim: build/logic/chop_ctrl_cosim.vvp
logic-netlist: build/logic/chop_ctrl.spice

build/logic/chop_ctrl.v: rtl/chop_ctrl.sv flow/chop_ctrl/netlist.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/chop_ctrl/netlist.tcl

build/logic/chop_ctrl.spice: build/logic/chop_ctrl.v scripts/verilog_spice.py setup
	$(PYTHON) scripts/verilog_spice.py build/logic/chop_ctrl.v --out $@

# Icarus warns about the cells' specify blocks, which -gno-specify drops anyway.
build/logic/chop_ctrl_cosim.vvp: build/logic/chop_ctrl.v benches/logic/chop_ctrl_cosim.v
	iverilog -g2012 -gno-specify -s chop_ctrl_cosim -o $@ benches/logic/chop_ctrl_cosim.v build/logic/chop_ctrl.v \
		$(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v 2> build/logic/cosim.log || { cat build/logic/cosim.log; exit 1; }

# the start-up bench with chop_ctrl's standard cells as transistors, at every corner
startup-cells: setup layout logic-netlist
	signoff sim runs/startup_cells.toml startup_cells -j $(JOBS) --out $(REC)/startup_cells

# the model's long records: 0.1 to 10 Hz noise, full linearity, ripple approach over 8 samples at three temperatures
model-records: extract
	$(PYTHON) scripts/model_records.py --folder $(REC)/model --jobs $(JOBS)

# datasheet plots from the spec folder of a whole `signoff run` (the CI run's, or this tree's after make test)
PLOT_RUN ?= build/signoff/towchop/spec
PLOT_SOURCE ?= signoff run of commit $(shell git rev-parse --short HEAD)
plots: setup
	$(PYTHON) scripts/plot_datasheet.py --fullscale $(PLOT_RUN)/fullscale/tt --model $(PLOT_RUN)/model/tt \
		--offset $(PLOT_RUN)/offset --source "$(PLOT_SOURCE), tt, extracted core" \
		--offset-source "$(PLOT_SOURCE), tt, 3.3 V, 8 samples at each temperature, extracted core" --out doc

# R4: hold for 1 ms and exit through chop_ctrl's standard cells at ff_hot, with the 10 Mohm bleed,
# without mismatch and on one sample (run `make startup-cells` first)
R4_DECK ?= $(REC)/startup_cells/spec/startup_cells/ff_hot
R4_SEED ?= 1
r4: r4-nominal r4-sample

r4-nominal:
	$(PYTHON) scripts/r4_hold.py $(R4_DECK) --folder $(REC)/r4

r4-sample:
	$(PYTHON) scripts/r4_hold.py $(R4_DECK) --seed $(R4_SEED) --folder $(REC)/r4_seed$(R4_SEED)
