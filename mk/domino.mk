# Domino reports: leakage by node state and noise margin of the domino cells (from their
# `zvqa check` results), the all-low-Vt bench beside them, and two plots.
.DEFAULT_GOAL := all
DOMINO_BENCH := $(DOMINO_CELLS:%=$(B)/bench/lvt_%.txt)
$(B)/bench/lvt_%.txt: $(B)/check/zv7t__%.txt kit/bench_all_lvt.tcl kit/domino.tcl
	@mkdir -p $(B)/bench
	tclsh kit/bench_all_lvt.tcl cells/$* > $@.tmp 2>&1; mv $@.tmp $@; cat $@
reports: reports/domino_leakage.md
reports/domino_leakage.md: $(DOMINO_BENCH) $(DOMINO_CELLS:%=$(B)/check/zv7t__%.txt) kit/domino_leakage_report.tcl $(B)/setup.ok
	tclsh kit/domino_leakage_report.tcl $@ reports/domino_leakage.png reports/domino_noise.png $(DOMINO_CELLS:%=cells/%)
