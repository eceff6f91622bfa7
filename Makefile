# ----------------------------------------------------------------------------
# Makefile   build, test and sign off the Heasly TDC
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG ?= signoff/tdc.toml
CORNER ?= tt

.PHONY: all cosim model layout extracted test check sim-main signoff crossings ledger clean

all: cosim model

# ---- logic library for d_cosim ---------------------------------------------
cosim:
	$(MAKE) -C rtl cosim

# ---- logic against the real-number model, in Verilator -----------------------------
MODEL_SRC := model/tdc_model_bench.sv model/tdc_model.sv rtl/tdc_splitter.sv \
             rtl/tdc_control.sv rtl/tdc_combine.sv rtl/tdc_logic.sv

model: build/model/tdc_model_bench

build/model/tdc_model_bench: $(MODEL_SRC) Makefile
	rm -rf build/model/obj
	mkdir -p build/model/obj
	verilator --binary --timing --no-sched-zero-delay -O3 -j 2 \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" -Wno-fatal \
	    --top-module tdc_model_bench --Mdir build/model/obj -o tdc_model_bench \
	    $(MODEL_SRC) > build/model/verilator.log 2>&1 \
	    || { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/tdc_model_bench $@

# ---- drawn core, written to build/layout/tdc_core.gds ------------------------------
layout:
	klayout -zz -r layout/tdc_core.py

# ---- extracted core with its parallel fingers merged ------------------------------
# The benches simulate build/extracted/tdc_core_merged.spice, Magic's netlist
# with 276 fingers as 97 devices, which halves their run time.
extracted: layout
	signoff extract -D merged= --out build/extracted/log signoff/tdc_core.toml tdc_core
	$(PYTHON) layout/merge_fingers.py build/extracted/tdc_core.spice \
	    build/extracted/tdc_core_merged.spice

# ---- unit tests --------------------------------------------------------------
test: cosim model
	$(MAKE) -C rtl test
	$(PYTHON) -m pytest -q tests

# ---- one bench, one corner -----------------------------------------------------
sim-main: cosim model extracted
	signoff sim $(CONFIG) main --corner $(CORNER)

sim-%: cosim model extracted
	signoff sim $(CONFIG) $* --corner $(CORNER)

# ---- whole sign-off --------------------------------------------------------------
signoff: cosim model extracted
	signoff run $(CONFIG)

# ---- everything CI runs -------------------------------------------------------------
# SIGNOFF OPEN (every open row on the pending list) exits 0, FAIL and ERROR
# stop the run after the pending list is printed. The configurations run side
# by side, each into its own log, because the whole TDC's main bench holds
# three cores for most of its run while the others fall idle. Each log is
# printed whole once its own run has ended, in the loop's order. signoff's
# mismatch statistic takes one value a sample and the stretch deck prints
# two, so bench/stretch_spread.py prints each factor's band from the sample
# logs, and a missing or unreadable log fails the check.
check: test model extracted
	mkdir -p build/check; \
	pids=""; \
	for config in signoff/*.toml; do \
	    case "$$config" in *.limits.toml) continue ;; esac; \
	    log=build/check/$$(basename "$$config" .toml).log; \
	    signoff run "$$config" > "$$log" 2>&1 & \
	    pids="$$pids $$!:$$config"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	    config=$${entry#*:}; \
	    wait $${entry%%:*} || status=$$?; \
	    echo "==== signoff run $$config"; \
	    cat build/check/$$(basename "$$config" .toml).log; \
	done; \
	echo "==== stretch factors under mismatch, from signoff's sample logs"; \
	$(PYTHON) bench/stretch_spread.py build/signoff/tdc/spec/stretch || status=1; \
	echo "==== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---- records outside CI --------------------------------------------------------
# Each block's shortest bench at the crossed corners. doc/crossings.md keeps
# the table of the last run.
crossings: cosim model extracted
	status=0; \
	signoff sim signoff/crossings/crossings.toml settle bias stretch history \
	    model vbuf noise updown comp --samples 0 -j 2 --out build/crossings || status=$$?; \
	cat build/crossings/spec/table.md; \
	exit $$status

# Capacitor ledger of cf and cst at the three corners of the limits file,
# kept as a table in doc/capacitor_ledger.rst.
ledger: extracted
	signoff sim $(CONFIG) ledger --samples 0 --out build/ledger
	cat build/ledger/spec/table.md

clean:
	rm -rf build
