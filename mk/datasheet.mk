# ============================================================================
# datasheet.mk              datasheet tables and plots from a sign-off run
# ============================================================================

.PHONY: datasheet

# The label goes through the environment, so that its words need no quoting.
datasheet: export DATASHEET_LABEL := $(LABEL)
datasheet:
	$(PYTHON) -m quartz.datasheet RUN=$(or $(RUN),build/signoff/xo)
