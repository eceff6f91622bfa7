# ----------------------------------------------------------------------------
# Makefile   build, test and sign off the Heasly TDC
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG ?= signoff/tdc.toml
CORNER ?= tt

.PHONY: all cosim test sim-main signoff clean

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

clean:
	rm -rf build
