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
