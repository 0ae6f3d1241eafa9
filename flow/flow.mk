# Sequencer through the stock OpenROAD flow, with its slack at slow and fast

.PHONY: flow

flow:
	bash flow/run_flow.sh
