# ----------------------------------------------------------------------------
# Makefile   logic library for d_cosim and logic tests
# ----------------------------------------------------------------------------
# Every product goes under BUILD_DIR, relative to rtl/.

BUILD_DIR ?= ../build
COSIM_DIR ?= $(BUILD_DIR)/cosim
TEST_DIR  ?= $(BUILD_DIR)/logic_test
RESET_DIR ?= $(BUILD_DIR)/reset_test
BENCH_DIR ?= $(BUILD_DIR)/logic_bench

NGSPICE   ?= ngspice
VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp

RTL       := tdc_splitter.sv tdc_control.sv tdc_combine.sv tdc_logic.sv
COSIM_TOP := tdc_cosim.sv
TB        := ../tests/logic/tb_tdc_logic.sv
RESET_TB  := ../tests/logic/tb_tdc_reset.sv
BENCH_TB  := ../tests/logic/tb_logic_bench.sv
MODEL     := ../model/tdc_model.sv
PARAMS    := ../model/nominal.params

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

# The target fails only when the test cannot run (vvp exits non-zero on a
# time-out), because signoff judges the failures line itself.
.PHONY: reset
reset: $(RTL) $(RESET_TB)
	mkdir -p $(RESET_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(RESET_DIR)/tb_tdc_reset.vvp \
	    $(RESET_TB) $(RTL)
	cd $(RESET_DIR) && $(VVP) -n tb_tdc_reset.vvp > tb_tdc_reset.log; \
	    rc=$$?; cat tb_tdc_reset.log; \
	    test $$rc -eq 0 && grep -Eq '^failures = [0-9]+$$' tb_tdc_reset.log

# The build log is shown only when the build fails. Like the reset test, the
# target fails only when the bench cannot run, and signoff judges the log.
.PHONY: bench
bench: $(RTL) $(MODEL) $(BENCH_TB)
	mkdir -p $(BENCH_DIR)
	$(VERILATOR) --binary --timing --no-sched-zero-delay -O3 \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" -j 2 --top-module tb_logic_bench \
	    --Mdir $(BENCH_DIR)/obj -o tb_logic_bench \
	    $(BENCH_TB) $(MODEL) $(RTL) > $(BENCH_DIR)/build.log 2>&1 \
	    || { cat $(BENCH_DIR)/build.log; exit 1; }
	$(BENCH_DIR)/obj/tb_logic_bench +model_params=$(PARAMS) > $(BENCH_DIR)/tb_logic_bench.log 2>&1; \
	    rc=$$?; cat $(BENCH_DIR)/tb_logic_bench.log; \
	    test $$rc -eq 0 && grep -Eq '^failures = [0-9]+$$' $(BENCH_DIR)/tb_logic_bench.log

lint:
	$(VERILATOR) --lint-only -Wall --top-module tdc_cosim $(RTL) $(COSIM_TOP)

clean:
	rm -rf $(COSIM_DIR) $(TEST_DIR) $(RESET_DIR) $(BENCH_DIR)
