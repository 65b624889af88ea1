# ============================================================================
# model.mk                  Verilog-A model, its fit and its records
# ============================================================================

MODEL_LIBRARY := $(ROOT)/build/model/xo_core.osdi

.PHONY: model-library model startup

model-library: $(MODEL_LIBRARY)

$(MODEL_LIBRARY): $(ROOT)/models/xo_core.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model: netlists extracted model-library
	$(PYTHON) -m quartz.model $(if $(CORNER),CORNER=$(CORNER))

startup: netlists cosim extracted model-library
	$(PYTHON) -m quartz.startup $(if $(CORNER),CORNER=$(CORNER))
