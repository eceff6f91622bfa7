# ----------------------------------------------------------------------------
# Makefile   logic library for d_cosim and logic tests
# ----------------------------------------------------------------------------
# Every product goes under BUILD_DIR, relative to rtl/.

BUILD_DIR ?= ../build
COSIM_DIR ?= $(BUILD_DIR)/cosim
TEST_DIR  ?= $(BUILD_DIR)/logic_test

NGSPICE   ?= ngspice
VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp

RTL       := tdc_splitter.sv tdc_control.sv tdc_combine.sv tdc_logic.sv
COSIM_TOP := tdc_cosim.sv
TB        := ../tests/logic/tb_tdc_logic.sv

COSIM_SO := $(abspath $(COSIM_DIR))/tdc_cosim.so
COSIM_WK := $(abspath $(COSIM_DIR))/work

.PHONY: all cosim test lint clean
all: cosim test

cosim: $(COSIM_SO)

# vlnggen names its output after the first *.v argument and ignores *.sv,
# so the wrapper is passed through a tdc_cosim.v link (Verilator parses it
# as SystemVerilog all the same). vlnggen runs Verilator twice in the
# current directory, so it gets a fresh work directory; it exits 0 even on
# failure, hence the test for its product.
$(COSIM_SO): $(RTL) $(COSIM_TOP) Makefile
	rm -rf $(COSIM_WK)
	mkdir -p $(COSIM_WK)
	ln -s $(abspath $(COSIM_TOP)) $(COSIM_WK)/tdc_cosim.v
	cd $(COSIM_WK) && $(NGSPICE) vlnggen -- --top-module tdc_cosim \
	    --build-jobs 1 tdc_cosim.v $(abspath $(RTL)) </dev/null
	test -f $(COSIM_WK)/tdc_cosim.so
	cp $(COSIM_WK)/tdc_cosim.so $@

test: $(RTL) $(TB)
	mkdir -p $(TEST_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(TEST_DIR)/tb_tdc_logic.vvp \
	    $(TB) $(RTL)
	cd $(TEST_DIR) && $(VVP) -n tb_tdc_logic.vvp > tb_tdc_logic.log; \
	    rc=$$?; cat tb_tdc_logic.log; \
	    test $$rc -eq 0 && tail -n 1 tb_tdc_logic.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

lint:
	$(VERILATOR) --lint-only -Wall --top-module tdc_cosim $(RTL) $(COSIM_TOP)

clean:
	rm -rf $(COSIM_DIR) $(TEST_DIR)
