# Comparator offset and delay, as built and with the wiring printed in the paper

ROOT := ../..
NETLIST := $(ROOT)/designs/nand2_comparator/nand2_comparator.spice
OUT := $(ROOT)/build/studies/printed_netlist
VARIANTS := as_built printed_i3 latch_bottom
RUNS := $(foreach variant,$(VARIANTS),$(variant)/tt_27_1v80) \
	$(foreach variant,as_built printed_i3,$(variant)/ss_m40_1v62 $(variant)/ff_125_1v98)

export OMP_NUM_THREADS := 1

# run name fields, as_built/ss_m40_1v62
variant = $(word 1,$(subst /, ,$*))
corner = $(word 2,$(subst /, ,$*))
process = $(word 1,$(subst _, ,$(corner)))
temp = $(subst m,-,$(word 2,$(subst _, ,$(corner))))
vdd = $(subst v,.,$(word 3,$(subst _, ,$(corner))))

.PHONY: all clean
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: $(OUT)/results.md

# variant netlists
$(OUT)/as_built.spice: $(NETLIST)
	mkdir -p $(@D)
	cp $< $@

$(OUT)/printed_i3.spice: $(NETLIST)
	mkdir -p $(@D)
	sed -e 's/^xI3 B F D /xI3 F B D /' $< > $@
	grep -q '^xI3 F B D ' $@

$(OUT)/latch_bottom.spice: $(NETLIST)
	mkdir -p $(@D)
	sed -e 's/^xI6 C OUTM OUTP /xI6 OUTM C OUTP /' -e 's/^xI7 D OUTP OUTM /xI7 OUTP D OUTM /' $< > $@
	grep -q '^xI6 OUTM C OUTP ' $@
	grep -q '^xI7 OUTP D OUTM ' $@

# one ngspice run per variant and corner
# Every edit of the deck is checked, so that a changed deck fails here and does not run at tt.
$(OUT)/%/result.txt: offset.spice $(OUT)/$$(word 1,$$(subst /, ,$$*)).spice
	mkdir -p $(@D)
	sed -e '/^\.lib /s/ tt$$/ $(process)/' \
		-e 's/^\.temp .*/.temp $(temp)/' \
		-e 's/^\.param vdd=.*/.param vdd=$(vdd)/' \
		-e 's|^\.include .*|.include ../../$(variant).spice|' \
		offset.spice > $(@D)/offset.spice
	grep -q '^\.lib .* $(process)$$' $(@D)/offset.spice
	grep -qx '\.temp $(temp)' $(@D)/offset.spice
	grep -qx '\.param vdd=$(vdd)' $(@D)/offset.spice
	grep -qx '\.include \.\./\.\./$(variant)\.spice' $(@D)/offset.spice
	cd $(@D) && ngspice -b offset.spice > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
	grep '^result ' $(@D)/ngspice.log > $@

# results table
# A delay marked with an output name is a wrong decision, timed on the output that fell.
$(OUT)/results.md: $(foreach run,$(RUNS),$(OUT)/$(run)/result.txt)
	{ echo '| variant | corner | offset (mV) | delay at +10 mV (ps) | delay at -10 mV (ps) | D after C at +10 mV (ps) | D after C at -10 mV (ps) |'; \
	  echo '|---|---|---|---|---|---|---|'; \
	  for run in $(RUNS); do \
	    awk -v run=$$run '{ \
	      for (i = 2; i < NF; i += 2) value[$$i] = $$(i + 1); \
	      split(run, part, "/"); \
	      pos = sprintf("%.1f", value["delay_pos_ps"]); \
	      if (value["decision_pos"] != 1) pos = pos " (OUTM falls)"; \
	      neg = sprintf("%.1f", value["delay_neg_ps"]); \
	      if (value["decision_neg"] != -1) neg = neg " (OUTP falls)"; \
	      printf "| %s | %s | %.2f | %s | %s | %.1f | %.1f |\n", part[1], part[2], \
	        value["offset_mv"], pos, neg, value["skew_pos_ps"], value["skew_neg_ps"] }' \
	      $(OUT)/$$run/result.txt; \
	  done; } > $@
	cat $@

clean:
	rm -rf $(OUT)
