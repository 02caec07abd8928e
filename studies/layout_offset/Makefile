# Systematic offset of the extracted comparator, one piece made symmetric at a time
#
# Extracts the built layout with signoff, writes each variant of the extracted netlist
# with variants.py, bisects its offset on ideal sources with the decision bench through
# signoff sim at CORNERS, and tabulates the offsets at 0.9 and 1.1 V. `make corners`
# runs Magic's own extraction at all 21 locked corners, and `make draw` 200 mismatch
# samples of it at tt with the seed of the design note's draw.

ROOT := ../..
OUT := build/studies/layout_offset
EXTRACTED := build/extracted/nand2_comparator.spice
# Magic's own RC netlist, which signoff extract leaves in its run folder
MAGIC_RC := build/signoff/nand2_comparator.extract.nand2_comparator/cells/nand2_comparator/rc/flat.spice
CORNERS := tt_27_1v80,ff_125_1v62
VARIANTS := as_extracted clk_wiring_r_shorted clkn_wiring_r_shorted wiring_r_shorted \
	lumped_ef_mirrored lumped_out_mirrored lumped_caps_mirrored magic_rc

.PHONY: all corners draw clean
.DELETE_ON_ERROR:

all: $(ROOT)/$(OUT)/results.md $(ROOT)/$(OUT)/symmetry.md

$(ROOT)/$(EXTRACTED) $(ROOT)/$(MAGIC_RC) &: $(ROOT)/build/layout/nand2_comparator.gds
	cd $(ROOT) && signoff extract signoff/nand2_comparator.toml nand2_comparator
	test -s $(ROOT)/$(EXTRACTED) && test -s $(ROOT)/$(MAGIC_RC)

$(ROOT)/$(OUT)/%/nand2_comparator.spice: $(ROOT)/$(EXTRACTED) $(ROOT)/$(MAGIC_RC) variants.py
	python3 variants.py $* $(ROOT)/$(EXTRACTED) $(ROOT)/$(MAGIC_RC) $@

# the benches on ngspice's own sparse solver (study.toml), one folder below build so that
# their includes still reach the designs
$(ROOT)/build/sparse_benches/%.spice: $(ROOT)/benches/nand2_comparator/%.spice
	mkdir -p $(@D)
	sed -e 's/^\.option method=gear klu$$/.option method=gear/' $< > $@
	grep -qx '\.option method=gear' $@

# one signoff sim a variant; it runs its corners on the machine's cores
$(ROOT)/$(OUT)/%/sim.log: $(ROOT)/$(OUT)/%/nand2_comparator.spice study.toml $(ROOT)/build/sparse_benches/decision.spice
	cd $(ROOT) && signoff sim studies/layout_offset/study.toml decision -D variant=$* \
		--corner $(CORNERS) --out $(OUT)/$*/sim > $(OUT)/$*/sim.log.tmp
	mv $@.tmp $@

$(ROOT)/$(OUT)/results.md: $(foreach variant,$(VARIANTS),$(ROOT)/$(OUT)/$(variant)/sim.log) table.py
	python3 table.py $(ROOT)/$(OUT) $(CORNERS) $(VARIANTS) > $@
	cat $@

$(ROOT)/$(OUT)/symmetry.md: $(ROOT)/$(EXTRACTED) symmetry.py
	python3 symmetry.py $(ROOT)/$(EXTRACTED) > $@

corners: $(ROOT)/$(OUT)/magic_rc/nand2_comparator.spice $(ROOT)/build/sparse_benches/decision.spice $(ROOT)/build/sparse_benches/offset.spice
	cd $(ROOT) && signoff sim studies/layout_offset/study.toml decision -D variant=magic_rc \
		--out $(OUT)/magic_rc/corners > $(OUT)/magic_rc/corners.log
	cat $(ROOT)/$(OUT)/magic_rc/corners.log

draw: $(ROOT)/$(OUT)/magic_rc/nand2_comparator.spice
	cd $(ROOT) && signoff sim studies/layout_offset/study.toml offset -D variant=magic_rc \
		--corner tt_27_1v80 --samples 200 --seed 7251 --out $(OUT)/magic_rc/draw \
		> $(OUT)/magic_rc/draw.log
	cat $(ROOT)/$(OUT)/magic_rc/draw.log

clean:
	rm -rf $(ROOT)/$(OUT)
