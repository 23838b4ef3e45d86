FLOW_BUILD := build/flow

.PHONY: flow

# the sequencer through ORFS on ihp-sg13g2, timed at the slow and fast corners
flow: build/python.stamp
	$(PYTHON) flow/run.py $(FLOW_BUILD)
