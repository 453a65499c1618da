# A routed block that uses every cell, signed off in DRC and LVS (flow/, tests/cases/block/).
# It has a switched domain (virtual rails fed by headers; flow/vrail_check.tcl).
#   make block        the block run; result lines in build/block/result.txt, reports/block.md + PNG
#   make block-time   the block run on all cores and on two (taskset -c 0,1): reports/block_time.md
BLK := $(B)/block
BLOCK_TECHLEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# FLOW_HOME (OpenROAD-flow-scripts' flow folder) comes from the environment; tools/setup.sh checks it
BLOCK_RCX := $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
# Liberty of the block: lib/zv7t__tt_025C_1v80.lib as soon as it exists; until then a PROVISIONAL one
# (constant delays, flow/lib_provisional.tcl) generated into build/. Another file: make LIB_TT=...
LIB_TT_PROVISIONAL := $(BLK)/zv7t__tt_provisional.lib
LIB_TT ?= $(if $(wildcard lib/zv7t__tt_025C_1v80.lib),lib/zv7t__tt_025C_1v80.lib,$(LIB_TT_PROVISIONAL))
# the cells lib/ does not hold yet (not characterized yet): PROVISIONAL constant-delay
# groups beside it, named in the block report
LIB_MISSING := $(BLK)/zv7t__tt_provisional_missing.lib
BLOCK_LIBS := $(LIB_TT),$(LIB_MISSING)
BLOCK_MASTERS := $(foreach c,$(CELLS),$(B)/qa/repo/cells/$(c)/qa/zv7t__$(c).sch.spice)
BLOCK_FLOW := flow/block.tcl flow/merge.tcl flow/sta.tcl flow/block_run.tcl flow/libread.tcl flow/vrail_check.tcl
BLOCK_ARGS = $(BLK)/zv7t_block.v $(BLOCK_LIBS) $(BLOCK_TECHLEF) $(BLOCK_RCX) $(BLOCK_MASTERS)

RESULTS += $(BLK)/result.txt
.PHONY: block block-time
block: $(BLK)/result.txt reports/block.md reports/png/zv7t_block.png
	@tclsh kit/summary.tcl $(BLK)/result.txt
reports: reports/block.md reports/png/zv7t_block.png

$(LIB_MISSING): flow/lib_provisional.tcl flow/libread.tcl lef/zv7t.lef $(LIB_TT) $(wildcard cells/*/zv7t__*.v)
	@mkdir -p $(BLK)
	tclsh flow/lib_provisional.tcl $@ lef/zv7t.lef cells $(LIB_TT)
$(LIB_TT_PROVISIONAL): flow/lib_provisional.tcl flow/libread.tcl lef/zv7t.lef template/zv7t.tcl $(wildcard cells/*/zv7t__*.v)
	@mkdir -p $(BLK)
	tclsh flow/lib_provisional.tcl $@ lef/zv7t.lef cells

$(BLK)/zv7t_block.v: tests/cases/block/gen_block.tcl flow/libread.tcl lef/zv7t.lef $(LIB_TT)
	@mkdir -p $(BLK)
	tclsh tests/cases/block/gen_block.tcl $@ lef/zv7t.lef $(LIB_TT)

# reports/power_cells.md: the headers' on-resistance sizes the headers
$(BLK)/result.txt: $(BLOCK_FLOW) $(BLK)/zv7t_block.v $(LIB_TT) $(LIB_MISSING) lef/zv7t.lef template/zv7t.tcl $(CHECKS) reports/power_cells.md \
		$(foreach c,$(CELLS),cells/$(c)/zv7t__$(c).mag)
	tclsh flow/block_run.tcl $(BLK) $(BLOCK_ARGS) > $@.tmp 2>&1 || \
	  echo "FAIL block run flow/block_run.tcl stopped with an error (see $@)" >> $@.tmp
	@mv $@.tmp $@; cat $@

reports/block.md: $(BLK)/result.txt flow/report_block.tcl
	tclsh flow/report_block.tcl $@ $(BLK) $(BLOCK_LIBS)
reports/png/zv7t_block.png: $(BLK)/result.txt kit/png.py
	@mkdir -p reports/png
	klayout -zz -r kit/png.py -rd gds=$(CURDIR)/$(BLK)/magic/zv7t_block.gds -rd png=$(CURDIR)/$@ -rd lyp=$(LYP)

block-time: $(BLK)/zv7t_block.v $(LIB_TT) $(LIB_MISSING) $(CHECKS)
	tclsh flow/block_time.tcl reports/block_time.md $(B)/block_time $(BLOCK_ARGS)

# planted faults of the block sign-off: the block run again with one damaged input, on the
# block's own route (neither damage is read by placement or routing); block_vrail_short and
# block_header_missing damage a copy of the routed DEF (a virtual rail shorted to VPWR; one virtual
# rail's headers removed) and must fail virtual_rails
BLOCK_FAULTS := block_cell_drc block_lvs_netlist block_vrail_short block_header_missing
TEST_RESULTS += $(BLOCK_FAULTS:%=$(B)/faults/%.txt)
$(BLOCK_FAULTS:%=$(B)/faults/%.txt): $(B)/faults/%.txt: tests/block_fault.tcl tests/faults/faults.tcl $(BLK)/result.txt $(LIB_MISSING)
	@mkdir -p $(B)/faults
	ZV_ROUTED=$(CURDIR)/$(BLK)/route tclsh tests/block_fault.tcl $* $(B)/faults/$* $(BLOCK_ARGS) > $@.tmp 2>&1; mv $@.tmp $@; cat $@
