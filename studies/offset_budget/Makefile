# Offset budget: the input-referred offset that a threshold shift of each device gives
#
# Each run shifts the threshold of one device of the left half (I0, I2, I4, I6) by
# SHIFT and bisects the offset with benches/nand2_comparator/offset.spice on the committed schematic
# netlist at one corner (CORNER, named as in the sign-off, tt_27_1v80 by default).
# budget.py turns the shifts into sensitivities and multiplies them by the kit's mismatch
# sigma of each device.

ROOT := ../..
BENCH := $(ROOT)/benches/nand2_comparator/offset.spice
NETLIST := $(ROOT)/designs/nand2_comparator/nand2_comparator.spice
SIZING := $(ROOT)/designs/nand2_comparator/sizing.json
CORNER ?= tt_27_1v80
corner_field = $(word $(1),$(subst _, ,$(CORNER)))
PROCESS := $(call corner_field,1)
TEMP := $(subst m,-,$(call corner_field,2))
VDD := $(subst v,.,$(call corner_field,3))
OUT := $(ROOT)/build/studies/offset_budget/$(CORNER)
PYTHON ?= $(ROOT)/.venv/bin/python
SHIFT := 0.02
NSTEPS := 20
GATES := I0 I2 I4 I6 I1
DEVICES := p1 p2 n1 n2
RUNS := none $(foreach gate,$(GATES),$(foreach device,$(DEVICES),$(gate).$(device)))

export OMP_NUM_THREADS := 1

gate = $(word 1,$(subst ., ,$*))
device = $(word 2,$(subst ., ,$*))

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(OUT)/results.md

# The variant netlist puts a DC source in series with every gate, so that a shift of
# the threshold by d is the gate voltage lowered by d (for nMOS and pMOS alike, in the
# sense of the models' delvto). Every edit is counted, so a changed netlist stops here.
$(OUT)/shifted.spice: $(NETLIST)
	mkdir -p $(@D)
	sed -e 's/^\(\.subckt nand2_i[0-9]* a b y vdd vss\)$$/\1 dp1=0 dp2=0 dn1=0 dn2=0\nVgp1 gp1 a {-dp1}\nVgp2 gp2 b {-dp2}\nVgn1 gn1 a {-dn1}\nVgn2 gn2 b {-dn2}/' \
		-e 's/^XMP1 y a vdd vdd /XMP1 y gp1 vdd vdd /' \
		-e 's/^XMP2 y b vdd vdd /XMP2 y gp2 vdd vdd /' \
		-e 's/^XMN1 y a mid vss /XMN1 y gn1 mid vss /' \
		-e 's/^XMN2 mid b vss vss /XMN2 mid gn2 vss vss /' \
		$< > $@
	test $$(grep -c '^\.subckt nand2_i[0-9]* a b y vdd vss dp1=0 dp2=0 dn1=0 dn2=0$$' $@) -eq 4
	test $$(grep -c '^XM[PN][12] [a-z]* g[pn][12] ' $@) -eq 16

# one bisection per shifted device; "none" is the netlist without a shift
$(OUT)/%/result.txt: $(BENCH) $(OUT)/shifted.spice
	mkdir -p $(@D)
	sed -e 's|^\.include .*/nand2_comparator\.spice$$|.include shifted.spice|' \
		-e 's|^\.include \.\./\.\./designs/cim_column/|.include $(abspath $(ROOT))/designs/cim_column/|' \
		-e 's/^\.param nsteps=.*/.param nsteps=$(NSTEPS)/' \
		-e 's/^\(\.lib .*\) tt$$/\1 $(PROCESS)/' \
		-e 's/^\.param vdd=.*/.param vdd=$(VDD)\n.temp $(TEMP)/' \
		$(BENCH) > $(@D)/offset.spice
	grep -qx '\.include shifted\.spice' $(@D)/offset.spice
	grep -q '^\.lib .* $(PROCESS)$$' $(@D)/offset.spice
	grep -qx '\.param vdd=$(VDD)' $(@D)/offset.spice
	grep -qx '\.temp $(TEMP)' $(@D)/offset.spice
	test $$(grep -c '^\.include ' $(@D)/offset.spice) -eq 2
	grep -qx '\.param nsteps=$(NSTEPS)' $(@D)/offset.spice
	cd $(@D) && sed -e 's/^\(x$(gate) .* nand2_i[0-9]*\)$$/\1 d$(device)=$(SHIFT)/' ../shifted.spice > shifted.spice
	$(if $(filter none,$*),,grep -q '^x$(gate) .* d$(device)=$(SHIFT)$$' $(@D)/shifted.spice)
	cd $(@D) && ngspice -b offset.spice > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
	grep -E '^offset_mV = ' $(@D)/ngspice.log > $@

$(OUT)/results.md: budget.py $(SIZING) $(foreach run,$(RUNS),$(OUT)/$(run)/result.txt)
	$(PYTHON) budget.py --sizing $(SIZING) --runs $(OUT) --shift $(SHIFT) > $@
	cat $@

clean:
	rm -rf $(OUT)
