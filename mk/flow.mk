PYTHON ?= python3
FLOW_OUT ?= build/flow

.PHONY: flow

flow:
	$(PYTHON) benches/flow.py --out $(FLOW_OUT)
