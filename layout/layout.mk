# Layouts of the drawn blocks: one Magic Tcl script a block, run in batch with the kit's device
# generators. GDS and .mag are written under build/layout/ only. Included from the Makefile.
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-rules layout-png
layout: build/layout/cmfb.gds build/layout/gm.gds

# The script writes cmfb.mag and cmfb.gds last, so a script that stops early leaves no GDS.
build/layout/cmfb.gds: layout/cmfb.tcl
	@mkdir -p build/layout
	rm -f build/layout/cmfb.gds build/layout/cmfb.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cmfb.tcl \
	  </dev/null >cmfb.log 2>&1
	@test -s $@ || { cat build/layout/cmfb.log; echo "layout of cmfb not written"; exit 1; }

# gm: as cmfb, then the two marks that Magic leaves off rhigh (nSD, EXTBlock) are added to its GDS.
build/layout/gm.gds: layout/gm.tcl layout/rhigh_marks.py
	@mkdir -p build/layout
	rm -f build/layout/gm.gds build/layout/gm.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gm.tcl \
	  </dev/null >gm.log 2>&1
	@test -s $@ || { cat build/layout/gm.log; echo "layout of gm not written"; exit 1; }
	$(PY) layout/rhigh_marks.py $@ || { rm -f $@; exit 1; }

# The project's own measure of two kit rules (LU.b, wide-metal spacing) on each drawn block.
layout-rules: build/layout/cmfb.gds build/layout/gm.gds
	$(PY) layout/rules.py build/layout/cmfb.gds
	$(PY) layout/rules.py build/layout/gm.gds

# The README's picture of gm, committed as doc/gm_layout.png (not part of `layout`).
layout-png: build/layout/gm.gds
	klayout -zz -r layout/png.py -rd gds=build/layout/gm.gds -rd png=doc/gm_layout.png
