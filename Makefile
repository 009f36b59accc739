# Jurtex build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT
export PYTHONPATH := $(CURDIR)/model

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CORNERS := tt slow fast slow_cold
HEADERS := $(CORNERS:%=$(BUILD)/corners/%.spice)
CHANNELS := $(BUILD)/channel/channel14.spice $(BUILD)/channel/channel18.spice
RAMP_WORDS := $(BUILD)/rampwords/rampwords_tb
RAMP_WORDS_SOURCES := tb/rampwords_tb.sv $(sort $(wildcard rtl/*.sv))

# xschem runs that start in the same second can pick the same scratch folder, so run serially
.NOTPARALLEL:

# xschem wants a .xschem folder in HOME, so give it one of its own
XHOME := $(CURDIR)/$(BUILD)/xhome
XSCHEM := HOME=$(XHOME) xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists corners channel rampwords test lane blocks crossings driver-codes signoff clean
all: netlists corners channel layout rampwords

netlists: $(NETLISTS)

# A cell placed in another (dff) has its own netlist, which sign-off includes once, so the
# parent's netlist keeps the instance and drops the copy of the child's .subckt
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p $(XHOME)/.xschem $(@D)
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F).whole $(CURDIR)/$<
	awk -v cells=" $(CELLS) " -v own=$* '/^\.subckt / { skip = $$2 != own && index(cells, " " $$2 " ") } \
		!skip { print } /^\.ends/ { skip = 0 }' $@.whole > $@
	@rm -f $@.whole
	@test "$$(grep -c '^\.subckt ' $@)" = 1 && grep -q '^\.subckt $* ' $@ \
		|| { echo "netlist of $* needs exactly its own .subckt"; rm -f $@; exit 1; }

corners: $(HEADERS)

$(BUILD)/corners/%.spice: model/jurtex/spice.py
	@mkdir -p $(@D)
	$(PYTHON) -m jurtex.spice header $* > $@

channel: $(CHANNELS)

$(BUILD)/channel/channel%.spice: model/jurtex/channel.py
	@mkdir -p $(@D)
	$(PYTHON) -m jurtex.channel netlist $* > $@

# The logic's symbol stream for the model's ramp, in Verilator
# The digests of its sources let the model bench refuse a binary built from other sources. The
# object folder holds 150 MB of precompiled headers, which every sign-off fault would copy, so
# only the binary is kept.
rampwords: $(RAMP_WORDS)

$(RAMP_WORDS): $(RAMP_WORDS_SOURCES)
	@command -v verilator > /dev/null || { echo "rampwords: verilator is not on PATH"; exit 1; }
	@rm -rf $(@D)
	@mkdir -p $(@D)
	verilator --binary --timing -Wno-fatal --top-module rampwords_tb -Mdir $(@D)/objects -o $(@F) $^
	mv $(@D)/objects/$(@F) $@
	@rm -rf $(@D)/objects
	sha256sum $^ > $(@D)/sources.sha256

test: all
	$(PYTHON) -m pytest -q tests

lane: all
	$(PYTHON) benches/lane.py --corner tt --plot $(BUILD)/lane/eye_tt.png

# The 3 Gb/s lane at tt: training on transistors, then PRBS7 on the trained taps
.PHONY: lane3g
lane3g: all
	$(PYTHON) benches/lane3g.py --corner tt --plot $(BUILD)/lane3g/eye_tt.png

# The solver's taps for the model's 14 dB pulse, once through the transistor lane at tt in 8-tap mode
.PHONY: lane-solver
lane-solver: all
	$(PYTHON) benches/lane.py --corner tt --solver-taps --folder $(BUILD)/solver/lane_tt

# Model at one corner: block benches, the logic locking on the model, the 1 ms ramp
.PHONY: model
model: all
	$(PYTHON) benches/model.py --corner $(or $(CORNER),tt)

# Logic bench, cocotb on Icarus with the calibration loop closed around the replica model
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py --folder $(BUILD)/logic

# Logic through the kit's stock OpenROAD flow to routing, timed at its slow, cold and fast Liberty views
# Both build in $(BUILD)/flow/run, once for each state of the RTL and the flow's configuration.
.PHONY: flow flow-build
flow:
	$(PYTHON) benches/flow.py --folder $(BUILD)/flow/bench

flow-build:
	bash flow/run.sh $(BUILD)/flow/run route

# The routed logic of a flow run at the kit's three ss views, one process each (not a sign-off row)
# make flow-views FLOW_RESULTS=path/to/run/results/sky130hd/jurtex_logic/base
.PHONY: flow-views
flow-views:
	@test -n "$(FLOW_RESULTS)" || { echo "flow-views: give FLOW_RESULTS=folder"; exit 1; }
	for view in ss_100C_1v60 ss_n40C_1v60 ss_n40C_1v76; do \
	  FLOW_RESULTS=$(abspath $(FLOW_RESULTS)) FLOW_VIEW=$$view openroad -exit -no_init flow/views.tcl | grep '^views:' || exit 1; \
	done

# The lane's launch table from a routed flow run, timed at the tt, ss and ff views
# make launch-table FLOW_RESULTS=build/flow/run/results/sky130hd/jurtex_logic/base
.PHONY: launch-table
launch-table:
	@test -n "$(FLOW_RESULTS)" || { echo "launch-table: give FLOW_RESULTS=folder"; exit 1; }
	PYTHONPATH=model $(PYTHON) -m jurtex.launch $(abspath $(FLOW_RESULTS))

# Logic sources: Verilator lint and a Yosys read, no synthesis
RTL := $(wildcard rtl/*.sv)
.PHONY: rtl synth-count
rtl:
	verilator --lint-only -Wall --top-module jurtex_logic $(RTL)
	yosys -q -p 'read_slang $(RTL) --top jurtex_logic; hierarchy -check -top jurtex_logic'

# Cell counts of the FFE alone and of the whole top on sky130hd, typical Liberty corner
# Yosys's ABC hangs on a long TMPDIR.
SYNTH_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
synth-count:
	@mkdir -p $(BUILD)/synth
	@for top in jurtex_ffe jurtex_logic; do \
		echo "synth-count: $$top"; \
		TMPDIR=/tmp yosys -q -l $(BUILD)/synth/$$top.log -p "read_slang $(RTL) --top $$top; \
			synth -top $$top -flatten; dfflibmap -liberty $(SYNTH_LIBERTY); \
			abc -liberty $(SYNTH_LIBERTY); tee -q -o $(BUILD)/synth/$$top.json stat -json" \
			|| { echo "synth-count: $$top failed"; exit 1; }; \
		$(PYTHON) -c "import json, sys; print(f'cells_$$top = {json.load(open(sys.argv[1]))[\"design\"][\"num_cells\"]}')" \
			$(BUILD)/synth/$$top.json || exit 1; \
	done

# Block benches: benches/NAME_tb.sp (or _dc.sp) runs in build/blocks/CORNER/NAME/, includes corner.spice written there, finds other files from the project root, and prints failures = N
BLOCK_BENCHES := $(wildcard benches/*_tb.sp benches/*_dc.sp)
CROSSINGS := slow_cold:ss:1.71:-20:high fast_hot:ff:1.71:105:low passives_high:tt:1.71:105:high passives_low:ss:1.71:105:low
blocks: all
	$(PYTHON) benches/blocks.py --jobs 3 --points $(CORNERS) -- $(BLOCK_BENCHES)

# Crossed corners of process, supply, temperature and passives
crossings: all
	$(PYTHON) benches/blocks.py --jobs 3 --points $(CROSSINGS) -- $(BLOCK_BENCHES)

# Driver code table: every process corner at both temperature ends and its own
DRIVER_POINTS := tt_cold:tt:1.8:-20:typ tt:tt:1.8:27:typ tt_hot:tt:1.8:105:typ \
	slow_cold:ss:1.71:-20:high slow:ss:1.71:105:high fast:ff:1.89:-20:low fast_hot:ff:1.89:105:low
driver-codes: all
	$(PYTHON) benches/blocks.py --jobs 3 --folder $(BUILD)/driver --points $(DRIVER_POINTS) -- benches/sst_leg_dc.sp

# Drawn blocks: each Magic script writes its GDS and fails on a Magic DRC error
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
.PHONY: layout
layout: $(BUILD)/layout/pulsegen.gds $(BUILD)/layout/mux4.gds

$(BUILD)/layout/pulsegen.gds: layout/pulsegen.tcl
	$(MAGIC) layout/pulsegen.tcl

$(BUILD)/layout/mux4.gds: layout/mux4.tcl
	$(MAGIC) layout/mux4.tcl

# Layout pictures, drawn by klayout from the GDS
doc/mux4_layout.png: $(BUILD)/layout/mux4.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

doc/pulsegen_layout.png: $(BUILD)/layout/pulsegen.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Channel loss from ngspice AC runs of both channel netlists
doc/channel_loss.png: model/jurtex/channel.py
	$(PYTHON) -m jurtex.channel plot $@

# Datasheet results and plots from one sign-off output folder of the lane, with the drawn blocks beside it
# make datasheet RUN=path/to/build/signoff/jurtex RUNNAME="clean-clone CI of d89d3b3"
DRAWN ?= $(dir $(RUN:%/=%))mux4 $(dir $(RUN:%/=%))pulsegen
DATASHEET_ARGS = --run "$(RUN)" --name "$(RUNNAME)"
.PHONY: datasheet datasheet-results datasheet-eyes datasheet-eyes3g datasheet-training datasheet-bathtub datasheet-codes datasheet-run
datasheet: datasheet-results datasheet-eyes datasheet-eyes3g datasheet-training datasheet-bathtub datasheet-codes

datasheet-run:
	@test -n "$(RUN)" -a -n "$(RUNNAME)" || { echo "datasheet: give RUN=folder and RUNNAME=name"; exit 1; }

datasheet-results: datasheet-run
	$(PYTHON) -m jurtex.results $(DATASHEET_ARGS) $(DRAWN:%=--drawn %) --output doc/results.rst

datasheet-eyes: datasheet-run
	$(PYTHON) -m jurtex.plots eyes $(DATASHEET_ARGS) --output doc/eye_corners.png

# The 3 Gb/s eyes fold the lane3g bench's raw files as the bench measured them
datasheet-eyes3g: datasheet-run
	$(PYTHON) -m jurtex.plots eyes3g $(DATASHEET_ARGS) --output doc/eye_corners_3g.png

datasheet-training: datasheet-run
	$(PYTHON) -m jurtex.plots training $(DATASHEET_ARGS) --output doc/training_3g.png

# The bathtub reruns the model's block benches on the run's own netlists
datasheet-bathtub: datasheet-run channel
	$(PYTHON) -m jurtex.plots bathtub $(DATASHEET_ARGS) --folder $(BUILD)/datasheet/model --output doc/bathtub.png

datasheet-codes: datasheet-run
	$(PYTHON) -m jurtex.plots codes $(DATASHEET_ARGS) --output doc/ramp_codes.png

signoff: all
	signoff run signoff/jurtex.toml

clean:
	rm -rf $(BUILD)
