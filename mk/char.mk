# Characterization (kit/char), Liberty at three corners, checks on them.
#   one ngspice process per cell and corner (run with make -j), then one Liberty per corner.
#   lib equality:  the committed lib/zv7t__<corner>.lib must be byte-equal to the regenerated one
#   resim:         a fresh simulation off the grid agrees with the committed Liberty within 10 %
#   sta:           OpenSTA / OpenROAD read every Liberty with the LEF, no warnings, one path report
#   make update-lib copies the regenerated Liberty files into lib/.
# the three process corners, and tt at the domino temperatures -40 and 125 C
CHAR_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_n40C_1v80 tt_125C_1v80
# the specification's grid tt/ss/ff x -40/25/125 C (spec/zv7t.spec, corners with grid 1): `make char-grid`
CHAR_GRID := $(shell tclsh kit/spec.tcl names corner grid 1)
CHAR_ALL := $(sort $(CHAR_CORNERS) $(CHAR_GRID))
CHAR_SRC := kit/char/common.tcl kit/zvqa.tcl kit/mag.tcl kit/extsim.tcl kit/qadir.tcl kit/domino.tcl kit/leak_split.tcl
CHAR_LIBS := $(CHAR_CORNERS:%=$(B)/lib/zv7t__%.lib)
CHAR_RESULTS := $(foreach k,$(CHAR_CORNERS),$(CHAR_CELLS:%=$(B)/char/$(k)/zv7t__%.txt)) \
	$(CHAR_CORNERS:%=$(B)/char/libeq_%.txt) $(CHAR_CORNERS:%=$(B)/char/resim_%.txt) $(B)/char/sta.txt
RESULTS += $(CHAR_RESULTS)
TEST_RESULTS += $(B)/faults/lib_halved_delay.txt $(B)/faults/lib_halved_delay_domino.txt $(B)/tests_char.txt

.PHONY: char char-grid update-lib compare-hd
# this file is included before the Makefile's own rules: keep `make` meaning `make all`
.DEFAULT_GOAL := all

# one target per cell and corner: the cell's Liberty group, and its verdict (.txt, in RESULTS):
# a cell that cannot be characterized is a FAIL line naming it, and the corner's Liberty is
# then not written (never half of one); the rest of the run goes on
define CHAR_CELL_RULE
$(B)/char/$(1)/zv7t__$(2).txt: $(B)/check/zv7t__$(2).txt kit/char/char.tcl $(CHAR_SRC)
	@mkdir -p $$(@D)
	@rm -f $(B)/char/$(1)/zv7t__$(2).frag
	@if /usr/bin/time -f '%U %S' -o $(B)/char/$(1)/zv7t__$(2).cpu tclsh kit/char/char.tcl $(2) $(1) $(B)/char/$(1)/zv7t__$(2).frag 2> $$@.err; then \
	   echo "PASS zv7t__$(2) char $(1) Liberty group written" > $$@; \
	 else \
	   echo "FAIL zv7t__$(2) char $(1) $$$$(tr '\n' ' ' < $$@.err | cut -c1-400)" > $$@; \
	 fi; cat $$@
endef
$(foreach k,$(CHAR_ALL),$(foreach c,$(CHAR_CELLS),$(eval $(call CHAR_CELL_RULE,$(k),$(c)))))

# the characterizer's CPU time per cell, its largest over the corners (spec char.cpu), and the
# sum over the corners against 555d456's method (spec char.cpu_ratio)
$(B)/metrics/char_cpu.tsv: $(foreach k,$(CHAR_CORNERS),$(CHAR_CELLS:%=$(B)/char/$(k)/zv7t__%.txt)) kit/char/cpu_metrics.tcl reports/data/char_cpu_555d456.tsv
	tclsh kit/char/cpu_metrics.tcl $@ "$(CHAR_CORNERS)" reports/data/char_cpu_555d456.tsv $(CHAR_CELLS)

# one Liberty per corner, cells in the order of CHAR_CELLS
define CHAR_LIB_RULE
$(B)/lib/zv7t__$(1).lib: $(foreach c,$(CHAR_CELLS),$(B)/char/$(1)/zv7t__$(c).txt) kit/char/liberty.tcl $(CHAR_SRC)
	@mkdir -p $$(@D)
	@rm -f $$@
	-tclsh kit/char/liberty.tcl $(1) $$@ $(foreach c,$(CHAR_CELLS),$(B)/char/$(1)/zv7t__$(c).frag)
$(B)/char/libeq_$(1).txt: $(B)/lib/zv7t__$(1).lib lib/zv7t__$(1).lib
	@if [ ! -f $(B)/lib/zv7t__$(1).lib ]; then \
	   echo "FAIL zv7t__$(1) lib_equal no Liberty regenerated (a cell's characterization failed: $(B)/char/$(1)/*.txt)" > $$@; \
	 elif [ ! -f lib/zv7t__$(1).lib ]; then \
	   echo "FAIL zv7t__$(1) lib_equal lib/zv7t__$(1).lib missing (run make update-lib and check the difference)" > $$@; \
	 elif cmp -s $$< lib/zv7t__$(1).lib; then \
	   echo "PASS zv7t__$(1) lib_equal lib/zv7t__$(1).lib is byte-equal to the regenerated $$< (numbers with 4 significant digits)" > $$@; \
	 else \
	   echo "FAIL zv7t__$(1) lib_equal lib/zv7t__$(1).lib differs from the regenerated $$<: $$$$(cmp $$< lib/zv7t__$(1).lib | head -1) (run make update-lib and check the difference)" > $$@; \
	 fi; cat $$@
$(B)/char/resim_$(1).txt: lib/zv7t__$(1).lib kit/char/resim.tcl kit/char/char.tcl $(CHAR_SRC) $(CHECKS)
	@mkdir -p $$(@D)
	-tclsh kit/char/resim.tcl $(1) lib/zv7t__$(1).lib $(B)/char/resim/$(1) $(CHAR_CELLS) > $$@.tmp 2>&1; mv $$@.tmp $$@; cat $$@
endef
$(foreach k,$(CHAR_ALL),$(eval $(call CHAR_LIB_RULE,$(k))))

# lib/*.lib as a prerequisite: a missing committed file is reported by libeq, not by make
lib/zv7t__%.lib:
	@echo "note: lib/zv7t__$*.lib missing; run make update-lib"

char: $(CHAR_LIBS)
# Liberty at every corner of the specification's grid, into build/lib (not part of CI)
char-grid: $(CHAR_GRID:%=$(B)/lib/zv7t__%.lib)
update-lib: $(CHAR_LIBS)
	@mkdir -p lib
	for k in $(CHAR_CORNERS); do cp $(B)/lib/zv7t__$$k.lib lib/; done

# OpenSTA and OpenROAD read every committed Liberty with the LEF and time a small netlist
$(B)/char/sta.txt: $(CHAR_CORNERS:%=lib/zv7t__%.lib) lef/zv7t.lef kit/char/sta.tcl kit/char/sta_run.tcl tests/cases/sta/zv7t_chain.v
	@mkdir -p $(B)/char/sta
	-tclsh kit/char/sta.tcl $(B)/char/sta $(CHAR_CORNERS) > $@.tmp 2>&1; mv $@.tmp $@; cat $@

# planted faults: a copy of the tt Liberty with inv_1's cell_rise table halved, and one with a
# domino cell's CLK->X cell_rise halved, must each fail resim
$(B)/faults/lib_halved_delay.txt: tests/char_fault.tcl lib/zv7t__tt_025C_1v80.lib kit/char/resim.tcl $(CHAR_SRC) $(CHECKS)
	@mkdir -p $(B)/faults
	-tclsh tests/char_fault.tcl lib_halved_delay inv_1 A inv_2 > $@.tmp 2>&1; mv $@.tmp $@; cat $@
$(B)/faults/lib_halved_delay_domino.txt: tests/char_fault.tcl lib/zv7t__tt_025C_1v80.lib kit/char/resim.tcl kit/char/char.tcl $(CHAR_SRC) $(CHECKS)
	@mkdir -p $(B)/faults
	-tclsh tests/char_fault.tcl lib_halved_delay_domino dor2_1 CLK dand2_1 > $@.tmp 2>&1; mv $@.tmp $@; cat $@

# the characterizer's own tests on bad input (clear errors, nothing half-written)
$(B)/tests_char.txt: tests/char_errors.tcl kit/char/char.tcl kit/char/liberty.tcl $(CHAR_SRC) $(B)/char/tt_025C_1v80/zv7t__inv_1.txt $(B)/check/zv7t__inv_1.txt
	tclsh tests/char_errors.tcl > $@.tmp 2>&1; mv $@.tmp $@; cat $@

# comparison with sky130_fd_sc_hd (the kit's Liberty read at run time)
reports: reports/compare_hd.md
compare-hd: reports/compare_hd.md
# the delays before the R+C netlists counted each capacitance once (555d456), for the change
DELAYS_BEFORE := reports/data/delays_555d456_tt.tsv
reports/compare_hd.md $(B)/metrics/compare_hd.tsv &: lib/zv7t__tt_025C_1v80.lib kit/char/compare_hd.tcl kit/char/common.tcl kit/spec.tcl spec/zv7t.spec $(DELAYS_BEFORE) $(B)/setup.ok
	tclsh kit/char/compare_hd.tcl reports/compare_hd.md reports/compare_hd_delay.png $(B)/metrics/compare_hd.tsv lib/zv7t__tt_025C_1v80.lib $(DELAYS_BEFORE)

# the domino cells against the specification's targets (widths, evaluate delay against the kit's static cells)
reports: reports/domino.md
reports/domino.md $(B)/metrics/domino.tsv &: lib/zv7t__tt_025C_1v80.lib lib/zv7t__ss_100C_1v60.lib lib/zv7t__ff_n40C_1v95.lib kit/char/domino_report.tcl kit/char/common.tcl kit/spec.tcl spec/zv7t.spec $(DELAYS_BEFORE) $(B)/setup.ok
	tclsh kit/char/domino_report.tcl reports/domino.md $(B)/metrics/domino.tsv lib/zv7t__tt_025C_1v80.lib lib/zv7t__ss_100C_1v60.lib lib/zv7t__ff_n40C_1v95.lib $(DELAYS_BEFORE)
