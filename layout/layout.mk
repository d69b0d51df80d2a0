# Layouts of the drawn blocks: one Magic Tcl script a block (each sources layout/draw.tcl, the
# drawing helpers they share), run in batch with the kit's device generators. GDS and .mag are
# written under build/layout/ only. Included from the Makefile.
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-rules layout-png
layout: build/layout/cmfb.gds build/layout/gm.gds

# The script writes cmfb.mag and cmfb.gds last, so a script that stops early leaves no GDS.
build/layout/cmfb.gds: layout/cmfb.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f build/layout/cmfb.gds build/layout/cmfb.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cmfb.tcl \
	  </dev/null >cmfb.log 2>&1
	@test -s $@ || { cat build/layout/cmfb.log; echo "layout of cmfb not written"; exit 1; }

# gm: as cmfb, then the two marks that Magic leaves off rhigh (nSD, EXTBlock) are added to its GDS.
build/layout/gm.gds: layout/gm.tcl layout/draw.tcl layout/rhigh_marks.py
	@mkdir -p build/layout
	rm -f build/layout/gm.gds build/layout/gm.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gm.tcl \
	  </dev/null >gm.log 2>&1
	@test -s $@ || { cat build/layout/gm.log; echo "layout of gm not written"; exit 1; }
	$(PY) layout/rhigh_marks.py $@ || { rm -f $@; exit 1; }

# bq_hq: the section from the drawn gm (four) and cmfb (two), read as subcells from their .mag in
# build/layout/, with its unit-MIM array; then the rhigh marks of its gm cells, as for gm.
layout: build/layout/bq_hq.gds
build/layout/bq_hq.gds: layout/bq_hq.tcl layout/draw.tcl build/layout/gm.gds build/layout/cmfb.gds layout/rhigh_marks.py
	rm -f build/layout/bq_hq.gds build/layout/bq_hq.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bq_hq.tcl \
	  </dev/null >bq_hq.log 2>&1
	@test -s $@ || { cat build/layout/bq_hq.log; echo "layout of bq_hq not written"; exit 1; }
	$(PY) layout/rhigh_marks.py $@ || { rm -f $@; exit 1; }

# bias and tdac: as cmfb, then EXTBlock, the one mark that Magic leaves off rppd (their resistors
# are all rppd).
layout: build/layout/bias.gds build/layout/tdac.gds
build/layout/bias.gds build/layout/tdac.gds: build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rhigh_marks.py
	@mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	  </dev/null >$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "layout of $* not written"; exit 1; }
	$(PY) layout/rhigh_marks.py --rppd $@ || { rm -f $@; exit 1; }

.PHONY: layout-rules-bias-tdac
layout-rules: layout-rules-bias-tdac
layout-rules-bias-tdac: build/layout/bias.gds build/layout/tdac.gds
	$(PY) layout/rules.py build/layout/bias.gds
	$(PY) layout/rules.py build/layout/tdac.gds

# The project's own measure of two kit rules (LU.b, wide-metal spacing) on each drawn block.
layout-rules: build/layout/cmfb.gds build/layout/gm.gds
	$(PY) layout/rules.py build/layout/cmfb.gds
	$(PY) layout/rules.py build/layout/gm.gds

# The README's picture of gm, committed as doc/gm_layout.png (not part of `layout`).
layout-png: build/layout/gm.gds
	klayout -zz -r layout/png.py -rd gds=build/layout/gm.gds -rd png=doc/gm_layout.png

# bq_hq's share of layout-rules and layout-png (its picture: doc/bq_hq_layout.png).
.PHONY: layout-rules-bq_hq layout-png-bq_hq
layout-rules: layout-rules-bq_hq
layout-rules-bq_hq: build/layout/bq_hq.gds
	$(PY) layout/rules.py build/layout/bq_hq.gds
layout-png: layout-png-bq_hq
layout-png-bq_hq: build/layout/bq_hq.gds
	klayout -zz -r layout/png.py -rd gds=build/layout/bq_hq.gds -rd png=doc/bq_hq_layout.png
