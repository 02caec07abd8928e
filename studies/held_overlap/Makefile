# Held decisions on large inputs against the clock overlap, at schematic level
#
# Runs benches/nand2_comparator/held.spice on the committed schematic netlist at every locked corner
# with the overlap set to each of OVERLAPS (ps; negative means CLK falls before CLKN
# rises), one ngspice run per pair, and tabulates held_lost.

ROOT := ../..
BENCH := $(ROOT)/benches/nand2_comparator/held.spice
NETLIST := $(ROOT)/designs/nand2_comparator/nand2_comparator.spice
OUT := $(ROOT)/build/studies/held_overlap
OVERLAPS := 50 0 -50 -80 -120
CORNERS := tt_27_1v80 tt_m40_1v62 tt_m40_1v98 tt_125_1v62 tt_125_1v98 \
	ss_m40_1v62 ss_m40_1v98 ss_125_1v62 ss_125_1v98 \
	ff_m40_1v62 ff_m40_1v98 ff_125_1v62 ff_125_1v98 \
	sf_m40_1v62 sf_m40_1v98 sf_125_1v62 sf_125_1v98 \
	fs_m40_1v62 fs_m40_1v98 fs_125_1v62 fs_125_1v98
RUNS := $(foreach overlap,$(OVERLAPS),$(foreach corner,$(CORNERS),$(overlap)/$(corner)))

export OMP_NUM_THREADS := 1

# run name fields, -12/ss_m40_1v62
overlap = $(word 1,$(subst /, ,$*))
corner = $(word 2,$(subst /, ,$*))
process = $(word 1,$(subst _, ,$(corner)))
temp = $(subst m,-,$(word 2,$(subst _, ,$(corner))))
vdd = $(subst v,.,$(word 3,$(subst _, ,$(corner))))

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(OUT)/results.md

# Every edit of the deck is checked, so that a changed bench fails here and does not
# run with the wrong corner or overlap.
$(OUT)/%/result.txt: $(BENCH) $(NETLIST)
	mkdir -p $(@D)
	sed -e '/^\.lib /s/ tt$$/ $(process)/' \
		-e 's/^\.option method=gear$$/&\n.temp $(temp)/' \
		-e 's/^\.param vdd=.*/.param vdd=$(vdd)/' \
		-e 's/^\.param tover=.*/.param tover=$(overlap)p/' \
		-e 's|^\.include .*|.include ../../../../../designs/nand2_comparator/nand2_comparator.spice|' \
		$(BENCH) > $(@D)/held.spice
	grep -q '^\.lib .* $(process)$$' $(@D)/held.spice
	grep -qx '\.temp $(temp)' $(@D)/held.spice
	grep -qx '\.param vdd=$(vdd)' $(@D)/held.spice
	grep -qx '\.param tover=$(overlap)p' $(@D)/held.spice
	grep -qx '\.include \.\./\.\./\.\./\.\./\.\./designs/nand2_comparator/nand2_comparator\.spice' $(@D)/held.spice
	cd $(@D) && ngspice -b held.spice > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
	grep -E '^held_lost += +[0-9.e+-]+$$' $(@D)/ngspice.log > $@

# cycles lost of six, a row per corner and a column per overlap
$(OUT)/results.md: $(foreach run,$(RUNS),$(OUT)/$(run)/result.txt)
	{ printf '| corner |'; for o in $(OVERLAPS); do printf ' %s ps |' $$o; done; echo; \
	  printf '|---|'; for o in $(OVERLAPS); do printf -- '---|'; done; echo; \
	  for c in $(CORNERS); do \
	    printf '| %s |' $$c; \
	    for o in $(OVERLAPS); do \
	      awk '{ printf " %d |", $$3 }' $(OUT)/$$o/$$c/result.txt; \
	    done; echo; \
	  done; } > $@
	cat $@

clean:
	rm -rf $(OUT)
