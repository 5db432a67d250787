# Residue stage build and checks

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= python3
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD_LIB)/spice/sky130_fd_sc_hd.spice

SEQUENCER_BUILD := build/sequencer
TB_BUILD := build/tb

# abc hangs when TMPDIR is a long path
YOSYS := TMPDIR=/tmp yosys
IVERILOG := iverilog -g2012

.PHONY: residue test deps sequencer logic logic-reset layout extracted flow crossings plots transfer pipeline-corners clean

# main job, the residue bench at the typical corner
residue: deps sequencer layout extracted
	signoff sim signoff/residue_stage.toml residue --corner tt --samples 0

test: deps sequencer layout extracted logic logic-reset
	python3 -m pytest -q tests

deps:
	python3 -m pip install -q -r requirements.txt

sequencer: $(SEQUENCER_BUILD)/sequencer.spice

# The lpflow power-gating cells are left out, since some carry supply pins
# that gates_to_spice.py cannot place.
SEQUENCER_SYNTH := \
	read_liberty -lib $(LIBERTY); \
	read_slang rtl/sequencer.sv; \
	synth -top sequencer; \
	dfflibmap -dont_use *lpflow* -liberty $(LIBERTY); \
	abc -dont_use *lpflow* -liberty $(LIBERTY); \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean -purge; \
	check -assert; \
	tee -q -o $(SEQUENCER_BUILD)/cells.txt stat -liberty $(LIBERTY); \
	write_verilog -noattr $(SEQUENCER_BUILD)/sequencer.v; \
	write_blif -conn -impltf $(SEQUENCER_BUILD)/sequencer.blif

$(SEQUENCER_BUILD)/sequencer.blif: rtl/sequencer.sv
	mkdir -p $(SEQUENCER_BUILD)
	$(YOSYS) -q -l $(SEQUENCER_BUILD)/yosys.log -p '$(SEQUENCER_SYNTH)'

$(SEQUENCER_BUILD)/sequencer.spice: $(SEQUENCER_BUILD)/sequencer.blif scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py --kit $(KIT_SPICE) -o $@ $<

# testbenches print one figure line, which must be present
logic: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p $(TB_BUILD)
	$(IVERILOG) -o $(TB_BUILD)/sequencer_tb.vvp tb/sequencer_tb.sv rtl/sequencer.sv
	vvp -n $(TB_BUILD)/sequencer_tb.vvp > $(TB_BUILD)/sequencer_tb.log
	grep -E '^failures = [0-9]+$$' $(TB_BUILD)/sequencer_tb.log

logic-reset: rtl/sequencer.sv tb/sequencer_reset_tb.sv
	mkdir -p $(TB_BUILD)
	$(IVERILOG) -o $(TB_BUILD)/sequencer_reset_tb.vvp tb/sequencer_reset_tb.sv rtl/sequencer.sv
	vvp -n $(TB_BUILD)/sequencer_reset_tb.vvp > $(TB_BUILD)/sequencer_reset_tb.log
	grep -E '^unknown_outputs = [0-9]+$$' $(TB_BUILD)/sequencer_reset_tb.log

# drawn core, for the analog and models configurations
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py circuit/core.spice circuit/ota.spice circuit/sc_network.spice
	$(PYTHON_EXE) layout/core.py $@

# extracted core with each device's fingers merged, for the residue stage's benches
extracted: build/extracted/core_fingers.spice build/extracted/noise_wire.spice

build/extracted/core_fingers.spice: build/gds/core.gds scripts/merge_fingers.py
	signoff extract signoff/core.toml core
	python3 scripts/merge_fingers.py build/extracted/core.spice -o $@

# drawn wire on vg and the outputs for the noise bench, with the feedback plates on the outputs
# as the stage ties them
NOISE_WIRE := vgp vgn voutp voutn --tie voutp=fbp --tie voutn=fbn \
	--pair vgp/vgn --pair vgp/voutp --pair vgp/voutn --pair vgn/voutn --pair vgn/voutp \
	--pair voutp/xap_ncr2 --pair voutp/xap_nz --pair voutp/xap_o1 --pair voutp/xap_pbf \
	--pair voutn/xan_ncr2 --pair voutn/xan_nz --pair voutn/xan_o1 --pair voutn/xan_pbf

build/extracted/noise_wire.spice: build/extracted/core_fingers.spice scripts/wire_caps.py
	python3 scripts/wire_caps.py $< $(NOISE_WIRE) --spice $@

# sequencer through the stock OpenROAD flow, in build/flow
flow:
	FLOW_HOME=$(FLOW_HOME) flow/run.sh

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold,ss_cold_plow,ss_hot_plow,ff_hot_lowv,ff_hot_lowv_phigh,fs_hot,fs_hot_phigh,fs_cold_phigh,sf_hot,sf_hot_plow,ff_cold,ff_cold_phigh
CROSSING_BENCHES := ota loop startup comparator decision noise residue

crossings: deps sequencer extracted
	mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
		--out build/crossings/signoff 2>&1 | tee build/crossings/crossings.log

# datasheet plots from fresh runs at the typical corner, outside CI
# signoff sim exits non-zero when a row is missed, as the noise row is for now, so its status
# is ignored here and the plot script checks each run folder itself.
PLOTS := build/plots

plots: deps sequencer extracted
	mkdir -p $(PLOTS)
	-signoff sim signoff/residue_stage.toml wake --corner tt --samples 0 --out $(PLOTS)/wake
	-signoff sim signoff/residue_stage.toml noise --corner tt --samples 0 --at temp=70 --out $(PLOTS)/noise
	-signoff sim signoff/residue_stage.toml model --corner tt --samples 0 --out $(PLOTS)/model
	python3 scripts/datasheet_plots.py --wake $(PLOTS)/wake/spec/wake/tt \
		--noise $(PLOTS)/noise/spec/noise/tt_temp_70.0 --model $(PLOTS)/model/spec/model/tt

# longer sweeps, outside CI, with their results recorded in doc/longer_sweeps.md
transfer: deps sequencer extracted
	mkdir -p build/sweeps
	signoff sim sweeps/longer.toml transfer_0 transfer_1 transfer_2 transfer_3 transfer_4 transfer_5 transfer_6 \
		transfer_7 --corner tt --samples 0 -j 8 --out build/sweeps/transfer
	python3 model/sweep_report.py transfer build/sweeps/transfer | tee build/sweeps/transfer.md

pipeline-corners: deps sequencer extracted
	mkdir -p build/sweeps
	signoff sim sweeps/longer.toml linearity --corner tt,ss_hot,sf_cold,fs_cold,ff_hot --samples 0 -j 5 \
		--out build/sweeps/linearity
	python3 model/sweep_report.py linearity build/sweeps/linearity | tee build/sweeps/linearity.md

clean:
	rm -rf build
