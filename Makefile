# ----------------------------------------------------------------------------
# Makefile   TREFA channel: main job, tests and sign-off
# ----------------------------------------------------------------------------

# PYTHON runs pytest, PYTHON_EXE holds klayout and runs the layout scripts
PYTHON     ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG     := signoff/trefa.toml
CORE       := signoff/trefa_core.toml
CROSSINGS  := crossings/trefa_crossings.toml
SIGNOFF    := signoff
CORE_GDS   := build/gds/trefa_ota.gds build/gds/trefa_cmfb.gds
BLOCKS     := trefa_caps trefa_pseudores trefa_bias
GDS        := $(CORE_GDS) $(BLOCKS:%=build/gds/%.gds)
CHANNEL    := build/gds/trefa_channel.gds
CORNERS    := tt slow_cold fast_hot
# Wall and CPU time of a run, into the file named after it
CPU_TIME   := /usr/bin/time -f "wall_s = %e\nuser_s = %U\nsys_s = %S" -o

export PYTHON_EXE

.PHONY: all tone records noise-shares schematic crossings caps muxbuf layout rules plots test unit signoff pending clean

all: tone

# ============================================================================
# Main job
# ============================================================================
tone: layout
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --samples 0

# Cross-check runs that no row judges, kept for the design review table
records: layout noise-record
	$(SIGNOFF) sim $(CONFIG) cmstep --corner tt
	$(SIGNOFF) sim $(CONFIG) tone_step --corner tt

# Noise by device group on the schematic, each corner in a folder of its own
noise-shares: layout
	mkdir -p build/noise_shares
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) noise --corner $$corner --schematic --samples 0 \
	    --out build/noise_shares/$$corner || exit 1; \
	  $(PYTHON) benches/noise_shares.py build/noise_shares/$$corner/spec/noise/$$corner/noise_shares.txt \
	    > build/noise_shares/$$corner.txt; status=$$?; \
	  cat build/noise_shares/$$corner.txt; test $$status -eq 0 || exit 1; \
	done

# Every row's bench on the schematic of the whole channel, beside the sign-off
# with every block extracted
schematic: layout
	$(SIGNOFF) sim $(CONFIG) ac noise cmrr psrr power tone loop startup pr_currents settle_pulse \
	    --schematic -j 4 --out build/schematic

# The channel's shorter benches at the crossings of the specification's
# ranges, with 15, 20 and 25 nA of reference current. The CPU time goes
# beside the run folder, which signoff empties first.
crossings: layout
	$(CPU_TIME) build/crossings.cpu \
	  $(SIGNOFF) sim $(CROSSINGS) ac noise loop startup \
	    --corner ff_low_hot,ss_high_cold,ss_low_hot,ff_high_cold --at iref=15n,20n,25n \
	    --samples 0 -j 4 --out build/crossings; status=$$?; \
	cat build/crossings.cpu; exit $$status

# ============================================================================
# Datasheet runs and plots
# ============================================================================
# Each run is named sheet-BENCH-CORNER and writes build/sheet/BENCH_CORNER,
# with the CPU time of its signoff command beside it.
SHEET_BENCHES := linearity recovery ac_curves noise_density
SHEET_RUNS    := $(foreach bench,$(SHEET_BENCHES),$(foreach corner,$(CORNERS),sheet-$(bench)-$(corner))) \
                 sheet-tone_trace-tt

.PHONY: datasheet datasheet-runs datasheet-plots $(SHEET_RUNS)

datasheet: layout
	$(MAKE) -j 2 datasheet-runs
	$(MAKE) datasheet-plots

datasheet-runs: $(SHEET_RUNS)

# The log is printed once the run ends, so two runs at once never interleave.
$(SHEET_RUNS):
	@mkdir -p build/sheet
	@run=$(word 2,$(subst -, ,$@))_$(word 3,$(subst -, ,$@)); \
	$(CPU_TIME) build/sheet/$$run.cpu \
	  $(SIGNOFF) sim $(CONFIG) $(word 2,$(subst -, ,$@)) --corner $(word 3,$(subst -, ,$@)) \
	    --samples 0 --out build/sheet/$$run > build/sheet/$$run.log 2>&1; status=$$?; \
	echo "== $$run"; cat build/sheet/$$run.log build/sheet/$$run.cpu; exit $$status

datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py build/sheet doc

# ============================================================================
# Generated netlists
# ============================================================================
caps: spice/trefa_caps.spice

spice/trefa_caps.spice: spice/make_caps.py
	$(PYTHON) spice/make_caps.py $@

muxbuf: spice/trefa_muxbuf.spice

spice/trefa_muxbuf.spice: spice/make_muxbuf.py
	$(PYTHON) spice/make_muxbuf.py $@

# ============================================================================
# Drawn core, its rules and views
# ============================================================================
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(GDS) $(CHANNEL)

$(CORE_GDS) &: layout/trefa_core.py layout/primitives.py
	klayout -zz -r layout/trefa_core.py

# Each block's script reads its sizes or unit counts from its netlist, so a
# change to the netlist redraws the block.
build/gds/%.gds: layout/%.py spice/%.spice layout/primitives.py
	klayout -zz -r layout/$*.py

# The macro places the five block GDS files as they are built.
$(CHANNEL): layout/trefa_channel.py layout/primitives.py $(GDS)
	klayout -zz -r layout/trefa_channel.py

rules: layout
	$(PYTHON_EXE) layout/rules.py $(GDS) $(CHANNEL)

plots: layout
	for cell in trefa_ota trefa_cmfb $(BLOCKS); do \
	  $(PYTHON_EXE) doc/plot_layout.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done
	$(PYTHON_EXE) doc/plot_layout.py $(CHANNEL) doc/trefa_channel.png --height 520

# ============================================================================
# Macro views
# ============================================================================
CHANNEL_LEF := build/lef/trefa_channel.lef

.PHONY: views

views: $(CHANNEL_LEF)

# The abstract is read back by OpenROAD as soon as it is written, and one
# that fails is removed, so a later make does not take it as built.
$(CHANNEL_LEF): $(CHANNEL) views/lef.tcl views/write_lef.py views/gds_bbox.py views/check_lef.py
	$(PYTHON) views/write_lef.py $(CHANNEL) trefa_channel $@
	$(PYTHON) views/check_lef.py $@ $(CHANNEL) trefa_channel || { rm -f $@; exit 1; }

# ============================================================================
# Tests and sign-off
# ============================================================================
test: unit model-test rules signoff

# The unit tests read the macro's LEF abstract back, so it is built first.
unit: views
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is signed off, the channel's and the
# array's last, because their rows are simulated on the drawn macro.
BLOCK_CONFIGS := $(CORE) $(BLOCKS:%=signoff/%.toml) signoff/trefa_channel.toml

signoff: pending layout views scan-netlist scan-cosim
	for config in $(BLOCK_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ============================================================================
# Channel model
# ============================================================================
IVERILOG       ?= /usr/local/bin/iverilog
VVP            ?= /usr/local/bin/vvp
MODEL_PARAMS   ?= build/model/tt/spec/model/tt/params.txt
MODEL_KNOWN    := tests/cases/model_known.params
OFFSET_RECORD  := benches/model/offset.txt
OFFSET_SAMPLES := 30

.PHONY: model-tools model-test noise-record

model-tools:
	@for tool in $(IVERILOG) $(VVP); do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

# The known file must pass, and a garbled and a missing file must each stop
# the model with its own message.
model-test: model-tools
	mkdir -p build/model_test
	$(IVERILOG) -g2012 -o build/model_test/channel.vvp model/trefa_channel.sv model/trefa_channel_tb.sv
	$(VVP) build/model_test/channel.vvp +params=$(MODEL_KNOWN)
	$(IVERILOG) -g2012 -o build/model_test/offset.vvp model/trefa_channel.sv model/trefa_offset_tb.sv
	$(VVP) -n build/model_test/offset.vvp +params=$(MODEL_KNOWN)
	! $(VVP) build/model_test/channel.vvp +params=tests/cases/model_garbled.params \
	    > build/model_test/garbled.log 2>&1
	grep -q "value of 'cp' can't be read" build/model_test/garbled.log
	! $(VVP) build/model_test/channel.vvp +params=build/model_test/no_such.params \
	    > build/model_test/missing.log 2>&1
	grep -q "no_such.params can't be opened" build/model_test/missing.log

# 60 s of the quiet channel at HPSEL 00, then its input-referred density
noise-record: model-tools $(MODEL_PARAMS)
	mkdir -p build/records
	$(IVERILOG) -g2012 -o build/records/record.vvp model/trefa_channel.sv model/trefa_record_tb.sv
	$(VVP) build/records/record.vvp +params=$(MODEL_PARAMS) +record=build/records/noise_60s.txt
	$(PYTHON) model/spectrum.py build/records/noise_60s.txt $(MODEL_PARAMS) build/records/noise_60s_spectrum.txt

# ============================================================================
# Model against the transistors
# ============================================================================
.PHONY: model

build/model/tt/spec/model/tt/params.txt: $(GDS) $(wildcard spice/*.spice) benches/model.py $(wildcard benches/model/*.sp) \
    $(OFFSET_RECORD)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model/tt

# One run folder per corner; each holds the parameter file that its blocks gave
model: layout
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
	done

# ============================================================================
# Output offset over the mismatch samples
# ============================================================================
.PHONY: offset

# Each corner's samples, then the record from which the model draws every
# instance's offset. The CPU time of each corner's run is kept beside it.
offset: layout
	mkdir -p build/offset
	for corner in $(CORNERS); do \
	  $(CPU_TIME) build/offset/$$corner.cpu \
	    $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples $(OFFSET_SAMPLES) -j 2 \
	      --out build/offset/$$corner || exit 1; \
	  cat build/offset/$$corner.cpu; \
	done
	$(PYTHON) model/offset_stats.py build/offset $(OFFSET_RECORD) --samples $(OFFSET_SAMPLES)

# ============================================================================
# Well-junction estimates
# ============================================================================
.PHONY: wells

# The estimates of the wells on OUTP, OUTN and VCM, which the drawn channel
# leaves out, on the schematic at fast_hot where they leak most
wells: layout
	$(SIGNOFF) sim $(CONFIG) wells --corner fast_hot --schematic --samples 0 --out build/wells

# ============================================================================
# SETTLE at the edges of its use
# ============================================================================
.PHONY: settle-edges

# SETTLE held through the supply ramp, held for 1 s under the tone, and
# pulsed at HPSEL 11, on every drawn block at the three corners
settle-edges: layout
	$(SIGNOFF) sim $(CONFIG) settle_ramp settle_hold --corner tt,slow_cold,fast_hot \
	    --samples 0 -j 3 --out build/settle_edges
	$(SIGNOFF) sim $(CONFIG) settle_pulse --corner tt,slow_cold,fast_hot --at hpsel=1 \
	    --samples 0 -j 3 --out build/settle_edges_11

# ============================================================================
# Scan controller of the array
# ============================================================================
YOSYS         ?= yosys
ARRAY_CONFIG  := signoff/trefa_array.toml
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SCAN_NETLIST  := build/scan/trefa_scan.spice
SCAN_PORTS    := CLK RST_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 CH0 CH1 CH2 CH3 SAMPLE
SCAN_MODEL    := model/trefa_channel.sv

.PHONY: scan-netlist scan-cosim scan-bench scan-reset scan-gates

scan-netlist: $(SCAN_NETLIST)

build/scan/trefa_scan.v: logic/trefa_scan.sv logic/synth.tcl
	mkdir -p build/scan
	$(YOSYS) -q -l build/scan/synth.log -c logic/synth.tcl

$(SCAN_NETLIST): build/scan/trefa_scan.v logic/gates_to_spice.py
	$(PYTHON) logic/gates_to_spice.py $< $(STDCELL_SPICE) $@ --ports "$(SCAN_PORTS)"

# The array benches run the controller's core in Icarus through d_cosim and
# keep the output buffers as transistors (design review DR-17).
STDCELL_V     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SCAN_COSIM    := build/scan/trefa_scan_cosim.spice
SCAN_CORE_VVP := $(CURDIR)/build/scan/trefa_scan_core.vvp
# The outputs that are high under reset: SEL picks channel 0
SCAN_RESET_HIGH := SEL0

scan-cosim: $(SCAN_COSIM) $(SCAN_CORE_VVP)

$(SCAN_COSIM) build/scan/trefa_scan_core.v &: build/scan/trefa_scan.v logic/split_core.py logic/gates_to_spice.py Makefile
	$(PYTHON) logic/split_core.py $< $(STDCELL_SPICE) build/scan/trefa_scan_core.v $(SCAN_COSIM) \
	    $(SCAN_CORE_VVP) --ports "$(SCAN_PORTS)" --high "$(SCAN_RESET_HIGH)"

$(SCAN_CORE_VVP): build/scan/trefa_scan_core.v
	$(IVERILOG) -g2012 -s trefa_scan_core -o $@ $< $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v

# The Icarus benches print their figures and exit non-zero only when they
# can't be built or run; their rows judge the figures.
scan-bench: model-tools
	mkdir -p build/scan_bench
	$(IVERILOG) -g2012 -o build/scan_bench/scan.vvp $(SCAN_MODEL) logic/trefa_scan.sv logic/trefa_scan_tb.sv
	$(VVP) -n build/scan_bench/scan.vvp +params=$(MODEL_KNOWN) +noise=0

scan-reset: model-tools
	mkdir -p build/scan_reset
	$(IVERILOG) -g2012 -o build/scan_reset/reset.vvp logic/trefa_scan.sv logic/trefa_scan_reset_tb.sv
	$(VVP) -n build/scan_reset/reset.vvp

# The gate netlist as transistors at the three corners
scan-gates: $(SCAN_NETLIST)
	$(SIGNOFF) sim $(ARRAY_CONFIG) scan_gates --corner tt,slow_cold,fast_hot -j 2 --out build/logic
