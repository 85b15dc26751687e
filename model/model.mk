# Channel real-number model

MODEL_SOURCES := model/channel_model.sv model/channel_bus.sv
MODEL_WAKEUP_VVP := build/model/wakeup_tb.vvp

.PHONY: model test-model model-flatness model-bursts

model: $(MODEL_WAKEUP_VVP)

# Compile the model with its wake-up bench and the sequencer
$(MODEL_WAKEUP_VVP): $(MODEL_SOURCES) model/wakeup_tb.sv $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s wakeup_tb -o $@ $(SEQUENCER_SOURCES) $(MODEL_SOURCES) model/wakeup_tb.sv

# Measurement cases, the generated default table and the model's own checks
test-model: $(MODEL_WAKEUP_VVP)
	python3 tests/test_model_measure.py
	python3 model/defaults.py --check
	python3 tests/test_channel_model.py

MODEL_FLATNESS_VVP := build/model/flatness_tb.vvp
MODEL_BURSTS_VVP := build/model/bursts_tb.vvp

$(MODEL_FLATNESS_VVP): $(MODEL_SOURCES) model/flatness_tb.sv $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s flatness_tb -o $@ $(SEQUENCER_SOURCES) $(MODEL_SOURCES) model/flatness_tb.sv

$(MODEL_BURSTS_VVP): $(MODEL_SOURCES) model/bursts_tb.sv $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s bursts_tb -o $@ $(SEQUENCER_SOURCES) $(MODEL_SOURCES) model/bursts_tb.sv

# Long records on the model with tt parameters, outside CI
model-flatness: $(MODEL_FLATNESS_VVP)
	python3 model/model_records.py flatness

model-bursts: $(MODEL_BURSTS_VVP)
	python3 model/model_records.py bursts
