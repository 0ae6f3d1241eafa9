# Sequencer compiled for the d_cosim instance of the macro benches

RTL_COSIM := build/rtl/seq_cosim.vvp

# ivlng drives the first top-level module it finds, so name exactly one
$(RTL_COSIM): rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DCOSIM -s seq_cosim -o $@ $<

# Sequencer testbench and reset test in Icarus, failing on any failed check or unknown bit
.PHONY: logic
logic:
	python3 analysis/logic_bench.py --check
