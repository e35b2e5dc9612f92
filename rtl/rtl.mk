# BAND SEARCH COSIMULATION LIBRARY
COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/band_search_cosim.so
RTL_SOURCES   := rtl/band_search_cosim.sv rtl/band_search.sv rtl/clock_gate.sv

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first argument ending in .v, so the
# wrapper goes in through a .v link. Verilator reads it as SystemVerilog anyway.
$(COSIM_LIBRARY): $(RTL_SOURCES)
	rm -rf $@ $(COSIM_DIR)/band_search_cosim_obj_dir
	mkdir -p $(COSIM_DIR)
	ln -sf $(abspath rtl/band_search_cosim.sv) $(COSIM_DIR)/band_search_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module band_search_cosim \
		band_search_cosim.v $(abspath rtl/band_search.sv) $(abspath rtl/clock_gate.sv) > vlnggen.log 2>&1
	test -s $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }

# LOGIC TESTBENCHES
LOGIC_DIR := build/logic

.PHONY: logic-bench logic-reset
logic-bench: $(LOGIC_DIR)/band_search_tb/band_search_tb
	$<

$(LOGIC_DIR)/band_search_tb/band_search_tb: tests/logic/band_search_tb.sv rtl/band_search.sv rtl/clock_gate.sv
	rm -rf $(LOGIC_DIR)/band_search_tb
	mkdir -p $(LOGIC_DIR)
	verilator --binary --timing -Wno-ZERODLY --top-module band_search_tb \
		--Mdir $(LOGIC_DIR)/band_search_tb -o band_search_tb $^ > $(LOGIC_DIR)/verilator.log 2>&1 \
		|| { tail -20 $(LOGIC_DIR)/verilator.log; exit 1; }

logic-reset: tests/logic/band_search_reset_tb.sv rtl/band_search.sv rtl/clock_gate.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/band_search_reset.vvp $^
	vvp -n $(LOGIC_DIR)/band_search_reset.vvp

# PLACE AND ROUTE
.PHONY: flow
flow:
	flow/run_flow.sh
