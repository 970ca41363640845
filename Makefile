# Baseband filter build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SAR_VVP := build/sar/lpf_sar.vvp
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all setup sar layout layout-png sar-bench demo test unit signoff crossings model-records datasheet-plots flow flow-record gmid attenuator clean

all: sar layout

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Compile the calibration logic for co-simulation
sar: $(SAR_VVP)

$(SAR_VVP): rtl/lpf_sar.sv rtl/lpf_sar_cosim.sv
	@test -f $(KIT_VERILOG)/sky130_fd_sc_hd.v || { echo "no kit Verilog models under $(KIT_VERILOG)"; exit 1; }
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -s lpf_sar_cosim -o $@ $^ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Draw the integrator, extract it and merge its fingers for simulation
layout: build/layout/lpf_integrator.gds build/layout/lpf_integrator.spice

build/layout/lpf_integrator.gds: layout/lpf_integrator.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/lpf_integrator.py $@

build/layout/lpf_integrator.spice: build/layout/lpf_integrator.gds scripts/reduce_extraction.py $(wildcard cells/*.spice)
	$(SIGNOFF) extract signoff/lpf_integrator.toml -D merged= lpf_integrator
	$(PYTHON) scripts/reduce_extraction.py build/extracted/lpf_integrator.spice $@

# Picture of the drawn integrator for the documents
layout-png: build/layout/lpf_integrator.gds
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=doc/layout.png

# Self-checking logic testbench with its reset test
sar-bench: build/sar/lpf_sar_tb.vvp
	vvp -n $<

build/sar/lpf_sar_tb.vvp: rtl/lpf_sar.sv tests/sar/lpf_sar_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# Run the whole filter at typical: calibration, then two tones
demo: setup sar layout
	$(SIGNOFF) sim signoff/lpf.toml main --corner tt

# Unit tests of the measurement code
unit: setup
	$(PYTHON) -m pytest -q tests

# Everything CI runs
test: unit sar layout signoff

# Run every configuration at once, so that one's short tail fills the other's idle cores
signoff: sar layout
	@mkdir -p build/logs; pids=""; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== started signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Run each block's shortest bench once at the crossing corners, outside CI
crossings: setup sar layout
	$(PYTHON) scripts/crossings.py --record doc/crossings.md

# Record the model's calibration error with mismatch and its corner over supply and temperature, outside CI
model-records: setup sar layout
	$(PYTHON) scripts/model_records.py --record doc/model_records.md

# Draw the datasheet's plots from the last signoff run of signoff/lpf.toml
datasheet-plots: setup
	$(PYTHON) scripts/plot_datasheet.py --run build/signoff/lpf --out doc

# Place and route the calibration logic with the stock flow, then time it and take its power
flow:
	$(PYTHON) scripts/flow.py

# Rewrite the logic power figure that other benches read from lpf/logic_power.json
flow-record:
	$(PYTHON) scripts/flow.py --record lpf/logic_power.json

# gm/Id tables of the kit devices used for hand sizing
gmid:
	$(PYTHON) scripts/gmid_table.py

# Regenerate the attenuator netlist from its script
attenuator:
	$(PYTHON) scripts/gen_attenuator.py --unit 34.28 --leg 34.14 --wn 16 --wp 32

clean:
	rm -rf build
