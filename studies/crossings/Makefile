# Crossings of passives against transistors on the read-out
#
# Runs the kickback bench, the shortest bench on the two columns, on the extracted
# netlists at the two crossing corners of crossings.toml (ff devices with high R and C,
# ss devices with low R and C) and at the two locked corners they cross (ss, -40 C,
# 1.62 V and ff, 125 C, 1.62 V), and tabulates what it printed.

ROOT := ../..
OUT := $(ROOT)/build/studies/crossings
CORNERS := ff_125_1v62_rc_high,ss_m40_1v62_rc_low,ss_m40_1v62,ff_125_1v62

.PHONY: all clean

all: $(OUT)/table.md

$(OUT)/table.md: crossings.toml $(ROOT)/benches/nand2_comparator/kickback.spice
	cd $(ROOT) && signoff sim studies/crossings/crossings.toml kickback \
		--corner $(CORNERS) --out build/studies/crossings
	cp $(OUT)/spec/table.md $@.tmp
	mv $@.tmp $@

clean:
	rm -rf $(OUT)
