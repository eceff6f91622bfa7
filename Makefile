# ----------------------------------------------------------------------------
# Makefile   build, test and sign off the Heasly TDC
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG ?= signoff/tdc.toml
CORNER ?= tt

.PHONY: all cosim test check sim-main signoff clean

all: cosim

# ---- logic library for d_cosim ---------------------------------------------
cosim:
	$(MAKE) -C rtl cosim

# ---- unit tests --------------------------------------------------------------
test: cosim
	$(MAKE) -C rtl test
	$(PYTHON) -m pytest -q tests

# ---- one bench, one corner -----------------------------------------------------
sim-main: cosim
	signoff sim $(CONFIG) main --corner $(CORNER)

sim-%: cosim
	signoff sim $(CONFIG) $* --corner $(CORNER)

# ---- whole sign-off --------------------------------------------------------------
signoff: cosim
	signoff run $(CONFIG)

# ---- everything CI runs -------------------------------------------------------------
# SIGNOFF OPEN (every open row on the pending list) exits 0, FAIL and ERROR
# stop the run after the pending list is printed.
check: test
	status=0; \
	for config in signoff/*.toml; do \
	    case "$$config" in *.limits.toml) continue ;; esac; \
	    echo "==== signoff run $$config"; \
	    signoff run "$$config" || status=$$?; \
	done; \
	echo "==== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
