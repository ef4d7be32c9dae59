# essa-wake build and test targets

BUILD    := build
IVERILOG := iverilog -g2012 -Wall
NGSPICE  := ngspice -b
PYTHON_EXE ?= python3

SEQ_RTL           := rtl/wake_seq.sv
SEQ_COSIM_CHECKS  := smp_delay en_width smp_fall dis_complement bit_out

.PHONY: rtl layout floorplan test-seq test-unit test signoff demo headroom offset-inuse offset-ffhot crossings
.PHONY: xschem flow turnon startup-gaps step-levels power-blocks datasheet-plots prelayout gain-models

rtl: $(BUILD)/wake_seq_cosim.vvp

$(BUILD)/wake_seq_cosim.vvp: $(SEQ_RTL) rtl/wake_seq_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s wake_seq_cosim -o $@ $^

# Drawn blocks and their pictures: one script a block, sharing the rows of layout/rows.py.
# Each RF stage has a quasi-static twin for the chain-level transients: its script writes the
# same drawing under the twin's name, and its schematic is the stage's with rfmode=0.
DRAWN := core input_stage gain_stage gain_stage_out bias_tree
TWINS := input_stage gain_stage gain_stage_out

layout: $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds) \
	$(foreach cell,$(TWINS),$(BUILD)/layout/$(cell)_qs.gds $(BUILD)/spice/$(cell)_qs.spice)

$(BUILD)/layout/%.gds: layout/%.py layout/rows.py
	$(PYTHON_EXE) layout/$*.py

$(BUILD)/layout/%_qs.gds: $(BUILD)/layout/%.gds
	@test -f $@ || { echo "layout/$*.py wrote no $@"; exit 1; }

$(BUILD)/spice/%_qs.spice: spice/%.spice
	@mkdir -p $(@D)
	{ echo "* Written by make from $<: its quasi-static twin, every rfmode=1 set to 0"; \
	  sed -e 's/rfmode=1/rfmode=0/' -e 's/^\(\.subckt\|\.ends\) \([a-z_]*\)/\1 \2_qs/' $<; } > $@

# Blocks placed in floorplan order, with the route lengths that the chain level's wire loads
# come from, and the floorplan's picture
floorplan: layout
	$(PYTHON_EXE) layout/floorplan.py

# Sequencer tests
$(BUILD)/seq/tb_wake_seq.vvp: $(SEQ_RTL) tests/seq/tb_wake_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_wake_seq -o $@ $^

test-seq: $(BUILD)/seq/tb_wake_seq.vvp $(BUILD)/wake_seq_cosim.vvp
	yosys -q -p "read_slang $(SEQ_RTL); synth -top wake_seq; select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*"
	vvp -N $(BUILD)/seq/tb_wake_seq.vvp
	$(NGSPICE) tests/seq/cosim.sp > $(BUILD)/seq/cosim.log 2>&1
	@grep -E '^(PASS|FAIL) ' $(BUILD)/seq/cosim.log
	@! grep -q '^FAIL ' $(BUILD)/seq/cosim.log
	@for check in $(SEQ_COSIM_CHECKS); do \
		grep -q "^PASS $$check\$$" $(BUILD)/seq/cosim.log || { echo "missing PASS $$check"; exit 1; }; \
	done

# Measurement code
test-unit:
	python3 -m pytest -q tests

# Sign-off of every configuration; the pending list is printed first so that
# the verdict stays the last line. The configurations run side by side, because the
# core's four window runs alone leave half the cores idle, and their logs are
# printed whole, one after the other, once both have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@echo "== signoff/pending"
	@cat signoff/pending
	@mkdir -p $(BUILD)/logs
	@pids=""; for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: test-seq test-unit xschem gain-models signoff

# Branch headroom table of the design notes, at the slow cold corner, on the schematic core
# because the extracted core renumbers its devices
headroom:
	signoff sim signoff/wake.toml headroom --corner ss_cold --schematic

# Whole chain at typical, printing the decoded bits
demo: rtl
	signoff sim signoff/wake.toml chain --corner tt

# Offset in use beside the trip point of the steady window, on the same seeds
offset-inuse:
	signoff sim signoff/wake.toml offset offset_steady --corner ss_hot --samples 5 -j 3 --out build/signoff/offset_inuse

# Offset at the corner of lowest preamp gain
offset-ffhot:
	signoff sim signoff/wake.toml offset --corner ff_hot --samples 10 -j 4 --out build/signoff/offset_ffhot

# RF gain of the stages on the kit's RF model and of the quasi-static twins that the chain-level
# transients run, at every corner; the deck fails if the two do not differ
gain-models: layout
	signoff sim signoff/wake.toml gain_models --corner tt,ss_hot,ss_cold,ff_hot -j 4 --out build/signoff/gain_models

# RF gain of the pre-layout chain beside the schematic's, at the corners and the crossings. It
# runs on the schematics, because its added loads name the stages' inner nets and devices.
prelayout:
	signoff sim signoff/wake.toml rfgain --schematic --corner tt,ss_hot,ss_cold,ff_hot --at prelayout=0,1 -j 4 --out build/signoff/prelayout
	signoff sim signoff/crossings/crossings.toml rfgain --schematic --corner $(CROSSINGS) --at prelayout=0,1 -j 4 --out build/signoff/prelayout_crossings

# Sleep current and window charge of each block, beside the whole-chain power bench
power-blocks:
	signoff sim signoff/wake.toml power_blocks power --corner tt -j 2 --out build/signoff/power_blocks

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ff_hot_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs

crossings:
	signoff sim signoff/crossings/crossings.toml rfgain stability window sleep --corner $(CROSSINGS) -j 4 --out build/signoff/crossings

# Chain schematic netlisted by xschem and compared with spice/chain.spice. xschem runs with
# a HOME of its own, because it can exit 1 without a netlist where HOME has no .xschem.
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

xschem: $(BUILD)/xschem/chain.spice
	xschem/compare.sh $< spice/chain.spice $(BUILD)/xschem/lvs.out
	sed 's/^XIN vdd vss rfin rf1 en enb /XIN vdd vss rfin rf1 enb en /' $< > $(BUILD)/xschem/chain_enable_swapped.spice
	! cmp -s $< $(BUILD)/xschem/chain_enable_swapped.spice
	! xschem/compare.sh $(BUILD)/xschem/chain_enable_swapped.spice spice/chain.spice $(BUILD)/xschem/swapped.out 2> /dev/null

$(BUILD)/xschem/chain.spice: xschem/chain.sch $(wildcard xschem/*.sym)
	@test -f $(XSCHEM_RC) || { echo "missing $(XSCHEM_RC)"; exit 1; }
	@mkdir -p $(@D)/home/.xschem
	rm -f $@
	HOME=$(abspath $(@D)/home) XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x \
		--rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set lvs_netlist 1' \
		-o $(abspath $(@D)) -N $(@F) xschem/chain.sch
	test -s $@

# Sequencer through the stock OpenROAD flow, and the routed block's picture
flow:
	python3 flow/run_flow.py --picture doc/wake_seq_routed.png

# Turn-on of the whole chain with the mirror tree on and gated with EN, for the datasheet
turnon:
	signoff sim signoff/wake.toml startup turnon --corner tt,ss_hot,ss_cold --at gated=0,1 -j 4 --out build/signoff/turnon

# Start-up after shorter sleeps than a full one, at every corner, for the shortest SLEEP_LEN
# after which the start-up figure holds
startup-gaps:
	signoff sim signoff/wake.toml startup --corner tt,ss_hot,ss_cold,ff_hot --at sleep_us=1,2,3,5,10,20,30,40,50,100,200,500 -j 6 --out build/signoff/startup_gaps

# Detector step against the carrier amplitude at the RF gate (-70 to -50 dBm), for the datasheet
step-levels:
	signoff sim signoff/wake.toml step_level --corner tt,ss_hot --at gate_mv=10,17.8,31.6,56.2,100 -j 4 --out build/signoff/step_level

# Datasheet plots from a whole run of signoff/wake.toml and the turn-on runs
datasheet-plots:
	python3 doc/plots.py --run build/signoff/wake --turnon build/signoff/turnon --steps build/signoff/step_level
