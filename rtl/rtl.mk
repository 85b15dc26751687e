# Sequencer logic

SEQUENCER_SOURCES := rtl/sequencer.sv
SEQUENCER_TESTBENCH := tests/sequencer_tb.sv
SEQUENCER_VVP := build/rtl/sequencer.vvp
SEQUENCER_TEST_VVP := build/rtl/sequencer_tb.vvp
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: rtl test-rtl
rtl: $(SEQUENCER_VVP)

# Stop on a missing source
$(SEQUENCER_SOURCES) $(SEQUENCER_TESTBENCH):
	@test -f $@ || { echo "error: missing source $@" >&2; exit 1; }

# Compile the sequencer alone for d_cosim, which takes the ports of the top module
$(SEQUENCER_VVP): $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s sequencer -o $@ $(SEQUENCER_SOURCES)

# Run the self-checking testbench
$(SEQUENCER_TEST_VVP): $(SEQUENCER_SOURCES) $(SEQUENCER_TESTBENCH)
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s sequencer_tb -o $@ $(SEQUENCER_SOURCES) $(SEQUENCER_TESTBENCH)

test-rtl: $(SEQUENCER_TEST_VVP)
	vvp -n $(SEQUENCER_TEST_VVP)

# Sequencer bench around the channel model, and the reset test
.PHONY: logic-bench test-logic
logic-bench:
	sh logic/logic_bench.sh

# Known-answer cases of the logic bench's own checks
test-logic:
	sh tests/logic_cases.sh
