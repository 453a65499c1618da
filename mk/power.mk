# Bench of the power cells (headers, always-on buffer) on their R+C-extracted
# netlists (written by their `zvqa check`), report reports/power_cells.md.
.DEFAULT_GOAL := all
reports: reports/power_cells.md
reports/power_cells.md: $(POWER_CELLS:%=$(B)/check/zv7t__%.txt) kit/bench_power.tcl kit/mag.tcl kit/leak_split.tcl $(B)/setup.ok
	tclsh kit/bench_power.tcl $@

# Steady sleep of a switched row (kit/sleep_bias.tcl): the switched-row tap, the other power cells
# and two logic cells, extracted flat; the well plan (p+ on the true supply in an nwell on it) and
# no junction forward-biased over 0.1 V at -40, 27, 125 C. Planted fault: the same row with the
# ordinary tap (nwell on the virtual rail) must fail it.
SLEEP_ROW := $(filter-out tapkapwr,$(POWER_CELLS)) $(SEQ_CELLS) inv_1 buf_2
RESULTS += $(B)/power/sleep_bias.txt
TEST_RESULTS += $(B)/faults/sleep_bias_tap.txt
$(B)/power/sleep_bias.txt: kit/sleep_bias.tcl kit/zvqa.tcl $(SLEEP_ROW:%=$(B)/check/zv7t__%.txt) $(B)/check/zv7t__tapkapwr.txt
	@mkdir -p $(B)/power
	-tclsh kit/sleep_bias.tcl $(B)/power/sleep_switched cells/tapkapwr $(SLEEP_ROW:%=cells/%) > $@.tmp 2>&1; mv $@.tmp $@; cat $@
$(B)/faults/sleep_bias_tap.txt: kit/sleep_bias.tcl kit/zvqa.tcl $(SLEEP_ROW:%=$(B)/check/zv7t__%.txt) $(B)/check/zv7t__tap.txt
	@mkdir -p $(B)/faults
	@tclsh kit/sleep_bias.tcl $(B)/faults/sleep_bias_tap cells/tap $(SLEEP_ROW:%=cells/%) > $(B)/faults/sleep_bias_tap.out 2>&1; \
	 if grep -q '^FAIL .* sleep_bias ' $(B)/faults/sleep_bias_tap.out; then \
	   echo "PASS fault sleep_bias_tap the switched row with the ordinary tap (nwell on the virtual rail): caught by sleep_bias: $$(grep '^FAIL' $(B)/faults/sleep_bias_tap.out | cut -d' ' -f4- | cut -c1-200)" > $@; \
	 else echo "FAIL fault sleep_bias_tap the switched row with the ordinary tap: not caught by sleep_bias (see $(B)/faults/sleep_bias_tap.out)" > $@; fi; cat $@
