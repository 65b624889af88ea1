# ============================================================================
# logic_bench.mk            search logic bench and reset test
# ============================================================================

.PHONY: logic

logic:
	$(PYTHON) -m quartz.logic_bench
