# Drive of single nMOS and pMOS devices in each process section of the kit
#
# Shows which device each section makes fast or slow: one operating point per
# section, the deck's .lib section edited by sed and checked.

ROOT := ../..
OUT := $(ROOT)/build/studies/corner_sections
SECTIONS := tt ss ff sf fs

export OMP_NUM_THREADS := 1

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(OUT)/results.md $(OUT)/stack/result.txt

$(OUT)/%/result.txt: devices.spice
	mkdir -p $(@D)
	sed -e '/^\.lib /s/ tt$$/ $*/' $< > $(@D)/devices.spice
	grep -q '^\.lib .* $*$$' $(@D)/devices.spice
	cd $(@D) && ngspice -b devices.spice > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
	grep -E '^result nmos_ua [0-9.e+-]+ pmos_ua [0-9.e+-]+$$' $(@D)/ngspice.log > $@

$(OUT)/results.md: $(foreach section,$(SECTIONS),$(OUT)/$(section)/result.txt)
	{ echo '| section | nMOS current (uA) | pMOS current (uA) |'; \
	  echo '|---|---|---|'; \
	  for s in $(SECTIONS); do \
	    awk -v s=$$s '{ printf "| %s | %.1f | %.1f |\n", s, $$3, $$5 }' $(OUT)/$$s/result.txt; \
	  done; } > $@
	cat $@

# the input stack of I0 at ss, -40 C, 1.62 V, at its old and new size
$(OUT)/stack/result.txt: stack.spice
	mkdir -p $(@D)
	cp $< $(@D)/stack.spice
	cd $(@D) && ngspice -b stack.spice > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
	grep -E '^result short_ua [0-9.e+-]+ long_ua [0-9.e+-]+$$' $(@D)/ngspice.log > $@
	cat $@

clean:
	rm -rf $(OUT)
