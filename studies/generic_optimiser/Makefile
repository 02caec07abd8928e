# Differential evolution on ngspice at tt, checked at every locked corner
#
# 300 runs in the search and 82 in the check, four at a time, in about 9 minutes.
# The netlists and runs go to build/generic_optimiser, which each run clears first.

ROOT := ../..
PYTHON ?= .venv/bin/python
WORK := $(ROOT)/build/generic_optimiser

export OMP_NUM_THREADS := 1

.PHONY: all clean

all:
	cd $(ROOT) && $(PYTHON) studies/generic_optimiser/optimise.py

clean:
	rm -rf $(WORK)
