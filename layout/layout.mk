# Layouts of integ_lossless and integ_lossy, drawn by Magic from the kit's
# device generators into build/layout

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := integ_lossless integ_lossy

.PHONY: layout layout-plot

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic runs inside build/layout and ends with status 0 even when the script
# stops, so the log and the GDS are checked too.  Magic leaves EXTBlock out
# of the rppd, and KLayout adds it.
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py build/xschem/%.spice
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.raw.gds
	cd build/layout && LAYOUT_NETLIST=$(CURDIR)/build/xschem/$*.spice LAYOUT_GDS=$(CURDIR)/build/layout/$*.raw.gds \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1
	@if grep -q '^Error' build/layout/$*.log || [ ! -s build/layout/$*.raw.gds ]; then \
	  grep '^Error' build/layout/$*.log; echo "magic stopped on $*, see build/layout/$*.log"; exit 1; fi
	@grep -h '^LAYOUT\|^WARNING: spare' build/layout/$*.log
	klayout -b -r layout/extblock.py -rd raw=build/layout/$*.raw.gds -rd out=$@
	@rm -f build/layout/$*.raw.gds

# pictures for the datasheet
layout-plot: layout
	for cell in $(LAYOUTS); do \
	  klayout -zz -r layout/plot_layout.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done
