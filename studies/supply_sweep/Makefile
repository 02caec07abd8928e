# The paper's supply sweep on the extracted comparator
#
# Extracts the built layout with signoff (run make first), runs sweep.py at each supply,
# a long clock to find the delay and then a clock of three delays a phase, and tabulates
# the runs with judge.py. `make check` holds the study's deck at 1.8 V and the sized clock
# against sign-off's transient bench.

ROOT := ../..
OUT := build/studies/supply_sweep
GDS := build/layout/nand2_comparator.gds
EXTRACTED := build/extracted/nand2_comparator.spice
SUPPLIES := 0.6,0.9,1.2,1.8
# ngspice runs at a time
JOBS := 2

export OMP_NUM_THREADS := 1

.PHONY: all check clean
.DELETE_ON_ERROR:

all: $(ROOT)/$(OUT)/results.md

$(ROOT)/$(EXTRACTED): $(ROOT)/$(GDS)
	cd $(ROOT) && signoff extract signoff/nand2_comparator.toml nand2_comparator
	test -s $@

$(ROOT)/$(OUT)/sweep.done: $(ROOT)/$(EXTRACTED) sweep.py judge.py
	python3 sweep.py $(ROOT)/$(EXTRACTED) $(ROOT)/$(OUT) --supplies $(SUPPLIES) --jobs $(JOBS)
	touch $@

# judge.py exits 1 for a sweep that fails, which is a result, and 2 for logs it cannot read
$(ROOT)/$(OUT)/results.md: $(ROOT)/$(OUT)/sweep.done judge.py
	python3 judge.py $(ROOT)/$(OUT) $(SUPPLIES) > $@.tmp || test $$? -eq 1
	mv $@.tmp $@
	cat $@

check: $(ROOT)/$(EXTRACTED)
	cd $(ROOT) && .venv/bin/python -m pytest -q tests/test_supply_sweep.py -k sized_clock

clean:
	rm -rf $(ROOT)/$(OUT)
