# Row checks of the QA kit: arrangements of the library's cells (every pair side by side
# and stacked, arrays, latch-up), XOR against sky130_fd_sc_hd, planted faults; reports/rows.md.
# The per-cell row checks (pins, wells, lef_pins) run inside `zvqa check` ($(CHECKS)).
.DEFAULT_GOAL := all
ROW_DEPS := kit/zvqa.tcl $(wildcard kit/row/*.tcl kit/row/*.py) template/zv7t.tcl $(B)/layouts.txt \
	$(foreach c,$(CELLS),cells/$(c)/zv7t__$(c).mag)

.PHONY: rows
rows: $(B)/row/arrays.txt $(B)/row/xor.txt reports/rows.md

$(B)/row/arrays.txt: $(ROW_DEPS)
	@mkdir -p $(B)/row
	-./zvqa array --out $(B)/row $(CELLS:%=cells/%) > $@.tmp 2>&1; mv $@.tmp $@; cat $@
$(B)/row/xor.txt: $(ROW_DEPS)
	@mkdir -p $(B)/row
	-./zvqa xor --out $(B)/row/xor $(CELLS:%=cells/%) > $@.tmp 2>&1; mv $@.tmp $@; cat $@

reports: reports/rows.md
reports/rows.md: $(B)/row/arrays.txt $(B)/row/xor.txt $(CHECKS) kit/row/report_rows.tcl
	tclsh kit/row/report_rows.tcl $@ $(B)/row/arrays.txt $(B)/row/xor.txt $(CHECKS)

RESULTS += $(B)/row/arrays.txt $(B)/row/xor.txt
ROW_FAULTS := nwell_short tap_island_corner pin_off_track pin_under_obs_met1 pin_no_via_up lef_obs_missing obs_track_gap poly_at_edge \
	tap_column_removed kit_cell_xor
TEST_RESULTS += $(ROW_FAULTS:%=$(B)/faults/%.txt)
