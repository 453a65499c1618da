# zv7t standard-cell library and its QA kit.
#   make          build every cell from source and run every check (reports in reports/)
#   make test     the same, plus the kit's own tests; closes with "N passed, N failed"
# The environment names the process kit: PDK_ROOT (the folder that holds it; no default) and PDK
# (its name: sky130A, the only kit this library is built for, when unset); FLOW_HOME names
# OpenROAD-flow-scripts' flow folder (mk/block.mk). `make setup` (kit/env.tcl) checks them.
export PDK := $(or $(PDK),sky130A)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sky130A.lyp

PLAIN_CELLS := tap inv_1 inv_2 inv_4 buf_2 tiehi tielo fill_1 fill_2 fill_4
# dual-Vt domino cells
DOMINO_CELLS := dand2_1 dand2lvk_1 dand4_1 dor2_1 dor4_1 dor4lvk_1 dor4slp_1 dor8_1 dmux4_1
# power-management cells: headers, always-on buffer, switched-row tap
POWER_CELLS := hdr_1 hdr_4 aobuf_2 tapkapwr
# sequential cells: retention flip-flop, its balloon latch on the true supply
SEQ_CELLS := rdff_1
CELLS := $(PLAIN_CELLS) $(DOMINO_CELLS) $(POWER_CELLS) $(SEQ_CELLS)
# cells in the Liberty files (kit/char): every cell
CHAR_CELLS := $(CELLS)
B := build
CHECKS := $(CELLS:%=$(B)/check/zv7t__%.txt)
PNGS := $(CELLS:%=reports/png/zv7t__%.png)
FAULTS := template_height li_spacing contact_removed inner_net_cut model_wrong lef_pin_moved std_pfet_under_hvtp \
	keeper_gate_cut dmux4_a0_a1_swapped kapwr_via_to_rail rdff_d_save_swapped parasitics_coupling_dup
# zvqa on hand-drawn user-style cells (tests/cases/user_nand2_*): tests/user_case.tcl
USER_CASES := magscale nopullup edgepin nouse outdir

# Result files: every line PASS|FAIL|ERROR. RESULTS are what `make` checks; TEST_RESULTS are
# the kit's own tests that `make test` adds. Other parts of the kit (mk/*.mk) append to both.
RESULTS := $(CHECKS) $(B)/layouts.txt $(B)/lef.txt $(B)/spec.txt
TEST_RESULTS := $(B)/tests.txt $(B)/tests_unmet.txt $(B)/tests_pex.txt $(FAULTS:%=$(B)/faults/%.txt) $(USER_CASES:%=$(B)/usercases/%.txt)
.DEFAULT_GOAL := all
-include $(wildcard mk/*.mk)

.PHONY: all setup layouts check lef reports test update-layouts update-lef clean spec unmet release
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(RESULTS) reports
	@tclsh kit/summary.tcl $(RESULTS)

# tools/setup.sh runs on every make: the environment (PDK_ROOT, PDK, HOME, FLOW_HOME) is no file make
# could watch. setup.ok changes (and everything is rebuilt) only when the versions or the set-up do.
setup: $(B)/setup.ok
$(B)/setup.ok: tools/setup.sh kit/env.tcl FORCE
	@mkdir -p $(B)
	@bash tools/setup.sh > $(B)/versions.txt.tmp || { rm -f $(B)/versions.txt.tmp; exit 1; }
	@if [ -e $@ ] && [ -z "$(filter-out FORCE,$?)" ] && cmp -s $(B)/versions.txt.tmp $(B)/versions.txt; then \
	   rm $(B)/versions.txt.tmp; else mv $(B)/versions.txt.tmp $(B)/versions.txt; touch $@; fi
.PHONY: FORCE
FORCE:

# 1. layouts regenerated from cells/*/layout.tcl; the committed .mag must equal them
$(B)/gen/stamp: $(B)/setup.ok Makefile kit/layout.tcl kit/gen_layouts.tcl template/zv7t.tcl $(CELLS:%=cells/%/layout.tcl)
	@rm -rf $(B)/gen && mkdir -p $(B)/gen
	cd $(B)/gen && printf 'set ::argv_root %s\nset ::argv_cells {%s}\nsource %s/kit/gen_layouts.tcl\n' \
	  "$(CURDIR)" "$(CELLS)" "$(CURDIR)" > gen.tcl && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) gen.tcl > gen.log 2>&1 || { cat gen.log; exit 1; }
	@touch $@
$(B)/layouts.txt: $(B)/gen/stamp $(foreach c,$(CELLS),cells/$(c)/zv7t__$(c).mag)
	tclsh kit/same_layouts.tcl $(B)/gen $(CELLS) > $@
layouts: $(B)/layouts.txt
update-layouts: $(B)/gen/stamp
	for c in $(CELLS); do cp $(B)/gen/zv7t__$$c.mag cells/$$c/; done

# 2. every per-cell check, one zvqa process per cell (run with make -j)
check: $(CHECKS)
$(B)/check/zv7t__%.txt: $(B)/layouts.txt cells/$$*/zv7t__$$*.mag cells/$$*/zv7t__$$*.sch cells/$$*/zv7t__$$*.v kit/*.tcl template/zv7t.tcl cells/tap/zv7t__tap.mag lef/zv7t.lef
	@mkdir -p $(B)/check
	-./zvqa check cells/$* > $@.tmp 2>&1; mv $@.tmp $@; cat $@

# 3. library LEF from the per-cell LEFs; the committed lef/zv7t.lef must equal it
$(B)/lef/zv7t.lef: $(CHECKS) kit/lef_lib.tcl
	@mkdir -p $(B)/lef
	tclsh kit/lef_lib.tcl $@ $(foreach c,$(CELLS),$(B)/qa/repo/cells/$(c)/qa/zv7t__$(c).lef)
$(B)/lef.txt: $(B)/lef/zv7t.lef
	@if cmp -s $< lef/zv7t.lef; then echo "PASS library lef lef/zv7t.lef equals the LEF regenerated from the layouts" > $@; \
	 else echo "FAIL library lef lef/zv7t.lef differs from $< (run make update-lef and check the difference)" > $@; fi; cat $@
lef: $(B)/lef.txt
update-lef: $(B)/lef/zv7t.lef
	cp $< lef/zv7t.lef

# 4. reports
reports: reports/cells.md $(PNGS)
reports/cells.md: $(CHECKS) kit/report_cells.tcl
	tclsh kit/report_cells.tcl $@ $(CELLS)
reports/png/zv7t__%.png: $(B)/check/zv7t__%.txt kit/png.py
	@mkdir -p reports/png
	klayout -zz -r kit/png.py -rd gds=$(CURDIR)/$(B)/qa/repo/cells/$*/qa/zv7t__$*.gds -rd png=$(CURDIR)/$@ -rd lyp=$(LYP)

# 5. the kit's own tests: bad input, and planted faults that each named check must catch
$(B)/tests.txt: tests/run.tcl $(CHECKS) $(wildcard tests/cases/*/*)
	@mkdir -p $(B)
	tclsh tests/run.tcl > $@.tmp 2>&1; mv $@.tmp $@; cat $@
$(B)/tests_pex.txt: tests/pex_test.tcl kit/parasitics.tcl kit/zvqa.tcl kit/spec.tcl spec/zv7t.spec
	@mkdir -p $(B)
	tclsh tests/pex_test.tcl > $@.tmp 2>&1; mv $@.tmp $@; cat $@
$(B)/tests_unmet.txt: tests/unmet_test.tcl kit/unmet.tcl kit/spec.tcl
	@mkdir -p $(B)
	tclsh tests/unmet_test.tcl > $@.tmp 2>&1; mv $@.tmp $@; cat $@
$(B)/faults/%.txt: tests/fault.tcl tests/faults/faults.tcl tests/faults/damage.tcl $(CHECKS)
	@mkdir -p $(B)/faults
	tclsh tests/fault.tcl $* > $@.tmp 2>&1; mv $@.tmp $@; cat $@
$(B)/usercases/%.txt: tests/user_case.tcl kit/*.tcl kit/row/*.tcl template/zv7t.tcl $(wildcard tests/cases/user_nand2_*/*) $(B)/setup.ok
	@mkdir -p $(B)/usercases
	tclsh tests/user_case.tcl $* > $@.tmp 2>&1; mv $@.tmp $@; cat $@
# 6. the specification (spec/zv7t.spec): SPEC.md is generated from it and must equal the committed
# one; the unmet list compares every row with what this run measured (kit/unmet.tcl): it prints
# every figure not met and everything specified but not built. A row it cannot evaluate fails.
$(B)/spec.txt: spec/zv7t.spec spec/SPEC.md kit/spec.tcl template/zv7t.tcl
	@mkdir -p $(B)
	@mkdir -p $(B)/spec
	@tclsh kit/spec.tcl check > $@.tmp; tclsh kit/spec.tcl md $(B)/spec/SPEC.md && \
	 if cmp -s $(B)/spec/SPEC.md spec/SPEC.md; then echo "PASS spec spec_md spec/SPEC.md equals the one generated from spec/zv7t.spec" >> $@.tmp; \
	 else echo "FAIL spec spec_md spec/SPEC.md differs from the one generated from spec/zv7t.spec (run make spec)" >> $@.tmp; fi; mv $@.tmp $@; cat $@
spec: $(B)/SPEC.md
$(B)/SPEC.md: spec/zv7t.spec kit/spec.tcl template/zv7t.tcl
	@mkdir -p $(B)
	tclsh kit/spec.tcl md $@
	cp $@ spec/SPEC.md
UNMET_IN := $(RESULTS) $(TEST_RESULTS)
UNMET_ARGS = --cells "$(CELLS)" --corners "$(CHAR_CORNERS)" --list $(B)/unmet_list.txt
$(B)/unmet.txt: $(UNMET_IN) $(B)/metrics/compare_hd.tsv $(B)/metrics/domino.tsv $(B)/metrics/char_cpu.tsv reports/ci_time.md kit/unmet.tcl kit/spec.tcl spec/zv7t.spec
	@tclsh kit/unmet.tcl $(UNMET_ARGS) --verdict $@.tmp $(UNMET_IN) > /dev/null; mv $@.tmp $@
	@cat $(B)/unmet_list.txt $@
unmet: $(B)/unmet.txt
release: $(UNMET_IN) $(B)/metrics/compare_hd.tsv $(B)/metrics/domino.tsv $(B)/metrics/char_cpu.tsv
	@tclsh kit/unmet.tcl $(UNMET_ARGS) --verdict $(B)/release.txt --release $(UNMET_IN)

test: $(RESULTS) $(TEST_RESULTS) $(B)/unmet.txt reports
	@tclsh kit/summary.tcl $(RESULTS) $(TEST_RESULTS) $(B)/unmet.txt

clean:
	rm -rf $(B)
