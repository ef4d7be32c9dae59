# essa-wake build and test targets

BUILD    := build
IVERILOG := iverilog -g2012 -Wall
NGSPICE  := ngspice -b

SEQ_RTL           := rtl/wake_seq.sv
SEQ_COSIM_CHECKS  := smp_delay en_width smp_fall dis_complement bit_out

.PHONY: rtl test-seq test-unit test signoff demo headroom

rtl: $(BUILD)/wake_seq_cosim.vvp

$(BUILD)/wake_seq_cosim.vvp: $(SEQ_RTL) rtl/wake_seq_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s wake_seq_cosim -o $@ $^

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
# the verdict stays the last line
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	@echo "== signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: test-seq test-unit signoff

# Branch headroom table of the design notes, at the slow cold corner
headroom:
	signoff sim signoff/wake.toml headroom --corner ss_cold

# Whole chain at typical, printing the decoded bits
demo: rtl
	signoff sim signoff/wake.toml chain --corner tt
