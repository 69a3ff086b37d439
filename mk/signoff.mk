# Sign-off steps of a SKY130 layout (signoff/sky130/, one Magic or netgen process each):
#   drc.tcl -cell C -magdir D -out O            drc(full), gate: 0 error boxes
#   extract.tcl -cell C -magdir D -out O        O/C_lvs.spice, Magic's warnings in O/C.extract.txt
#   lvs.tcl -cell C -layout L -schematic S -out O   netgen + device-class count, gate: PASS
#   devclass.tcl -cell C -layout L -schematic S -out O   the class count alone
#   flatten.tcl -cell C -magdir D -out O        O/C_flat.mag
#   pex.tcl -cell C -magdir D -out O -schematic S [-pins "..."] [-conly]   O/C_pex.spice / C_pexc.spice
#   ring_check.tcl -cell C -magdir D -out O [-expect N]   closed guard ring around every gate
# The cells' own sign-off targets use build/signoff/sky130/<cell>/ as O.
# CI: the gates' own tests on tiny drawn cells (tests/cases/signoff_cells.tcl) and netlists
# (tests/cases/signoff_lvs_*.spice, signoff_ring_n.spice): each limit just past and just inside,
# the silent extraction losses, bad input. The cells are drawn afresh in the group's own run.
SIGNOFF_TCL   := $(wildcard signoff/sky130/*.tcl signoff/sky130/lib/*.tcl)
SIGNOFF_CASES := tests/cases/signoff_cells.tcl $(wildcard tests/cases/signoff_*.spice) $(wildcard tests/signoff/*.tcl)
SIGNOFF_TCELL := $(BUILD)/tests/signoff/cells

TEST_GROUPS += signoff_gates
.PHONY: test-signoff_gates
test-signoff_gates: $(SIGNOFF_TCL) $(SIGNOFF_CASES)
	$(call run_test,signoff_gates,tclsh tests/signoff/make_cells.tcl $(SIGNOFF_TCELL) || exit 1; rc=0; \
	  for t in test_drc test_lvs test_extract_pex test_ring; do tclsh tests/signoff/$$t.tcl $(SIGNOFF_TCELL) || rc=1; done; exit $$rc)

# gm_unit sign-off (issue 14): build/signoff/sky130/gm_unit/
#   make drc      drc(full) of gm_half, every guard-ring cell and gm_unit: 0 error boxes each
#   make lvs      extraction and netgen LVS against cells/sky130/gm_unit.spice, device classes counted
#   make ring     guard rings: the outer p-tap ring and a local ring around every device
#   make pex      flat R+C extraction (gm_unit_pex.spice) and C only (gm_unit_pexc.spice)
#   make signoff  all four; each fails make on a miss
SO_GM   := $(BUILD)/signoff/sky130/gm_unit
LAY_GM  := $(LAY_DIR)/gm_unit
SO_SCH  := cells/sky130/gm_unit.spice
SO_RUN  := tclsh signoff/sky130
.PHONY: drc lvs ring pex signoff
drc: $(SO_GM)/drc.done
lvs: $(SO_GM)/gm_unit.lvs.tsv
ring: $(SO_GM)/gm_unit.ring.tsv
pex: $(SO_GM)/gm_unit_pex.spice $(SO_GM)/gm_unit_pexc.spice
signoff: drc lvs ring pex

$(SO_GM)/drc.done: $(LAY_GM)/gm_unit.mag $(SIGNOFF_TCL)
	@rm -f $@; rc=0; for c in gm_half $$(cd $(LAY_GM) && ls guard_ring_*.mag | sed 's/\.mag$$//') gm_unit; do \
	  $(SO_RUN)/drc.tcl -cell $$c -magdir $(LAY_GM) -out $(SO_GM)/drc || rc=1; done; \
	  test $$rc = 0 && touch $@
$(SO_GM)/gm_unit_lvs.spice: $(LAY_GM)/gm_unit.mag $(SIGNOFF_TCL)
	@$(SO_RUN)/extract.tcl -cell gm_unit -magdir $(LAY_GM) -out $(SO_GM)
$(SO_GM)/gm_unit.lvs.tsv: $(SO_GM)/gm_unit_lvs.spice $(SO_SCH)
	@$(SO_RUN)/lvs.tcl -cell gm_unit -layout $< -schematic $(SO_SCH) -out $(SO_GM) || { rm -f $@; exit 1; }
$(SO_GM)/gm_unit.ring.tsv: $(LAY_GM)/gm_unit.mag $(SIGNOFF_TCL)
	@$(SO_RUN)/ring_check.tcl -cell gm_unit -magdir $(LAY_GM) -out $(SO_GM) -outer 1 || { rm -f $@; exit 1; }
$(SO_GM)/gm_unit_flat.mag: $(LAY_GM)/gm_unit.mag $(SIGNOFF_TCL)
	@$(SO_RUN)/flatten.tcl -cell gm_unit -magdir $(LAY_GM) -out $(SO_GM)
# the two extractions of one flat copy run one after the other (pex.tcl refuses a stale copy)
$(SO_GM)/gm_unit_pex.spice: $(SO_GM)/gm_unit_flat.mag $(SO_SCH)
	@$(SO_RUN)/pex.tcl -cell gm_unit -magdir $(LAY_GM) -out $(SO_GM) -schematic $(SO_SCH)
$(SO_GM)/gm_unit_pexc.spice: $(SO_GM)/gm_unit_pex.spice
	@$(SO_RUN)/pex.tcl -cell gm_unit -magdir $(LAY_GM) -out $(SO_GM) -schematic $(SO_SCH) -conly

# CI: the unit's sign-off run afresh by the test (a failing step is a FAIL line), and the planted
# layout faults, each failing its named check
TEST_GROUPS += signoff_gm_unit layout_faults
.PHONY: test-signoff_gm_unit test-layout_faults
test-signoff_gm_unit: $(LAY_GM)/gm_unit.mag $(SIGNOFF_TCL) tests/signoff/test_gm_unit.tcl
	$(call run_test,signoff_gm_unit,tclsh tests/signoff/test_gm_unit.tcl $(LAY_GM) $(BUILD)/tests/signoff_gm_unit)
test-layout_faults: $(LAY_FAULTS:%=$(LAY_DIR)/fault_%/gm_unit.mag) $(SIGNOFF_TCL) tests/signoff/test_gm_unit_faults.tcl
	$(call run_test,layout_faults,tclsh tests/signoff/test_gm_unit_faults.tcl $(LAY_DIR) $(BUILD)/tests/layout_faults)

# main-job report part: the sign-off table and the area with what it implies for the area row
# the area from the GDS (every layer, implants included), read by KLayout
$(LAY_GM)/gm_unit.gds.bbox: $(LAY_GM)/gm_unit.gds $(LAY_SRC)/bbox.py
	@command -v klayout >/dev/null || { echo "ERROR: klayout not found (needed for the GDS bounding box)"; exit 1; }
	@klayout -zz -r $(LAY_SRC)/bbox.py -rd gds=$< -rd cell=gm_unit -rd out=$@
$(SO_GM)/signoff.md: $(SO_GM)/drc.done $(SO_GM)/gm_unit.lvs.tsv $(SO_GM)/gm_unit.ring.tsv $(SO_GM)/gm_unit_pexc.spice \
                     $(LAY_GM)/gm_unit.gds.bbox signoff/sky130/summary.tcl spec/sky130.tsv $(wildcard cells/sky130/*.spice)
	@$(SO_RUN)/summary.tcl -cell gm_unit -so $(SO_GM) -bbox $(LAY_GM)/gm_unit.gds.bbox -block lpf3_elliptic \
	  -cells cells/sky130 -spec spec/sky130.tsv -md $@
REPORT_PARTS += $(SO_GM)/signoff.md $(PEX_DIR)/pex_report.md
