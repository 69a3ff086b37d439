# Stage (issue 14): layout on SKY130, drawn in Magic Tcl (layout/sky130/).
#   make layout         the leaf cells redrawn and checked against the committed .mag, gm_unit tiled
#                       from the committed leaves, its GDS (build/layout/sky130/)
#   make layout-update  redraw the committed leaf cells (layout/sky130/*.mag, gm_half.geom)
#   make layout-png     reports/gm_unit_layout.png (KLayout)
#   make layout-faults  the planted-fault copies of gm_unit (build/layout/sky130/fault_<name>/)
# Each Magic step is its own process (layout/sky130/draw.tcl).
LAY_SRC    := layout/sky130
LAY_DIR    := $(BUILD)/layout/sky130
LAY_LIB    := $(wildcard $(LAY_SRC)/lib/*.tcl) $(LAY_SRC)/draw.tcl signoff/sky130/lib/devcount.tcl
LAY_SCH    := cells/sky130/gm_unit.spice
LAY_LEAVES := $(wildcard $(LAY_SRC)/*.mag) $(LAY_SRC)/gm_half.geom
LAY_DRAW   := tclsh $(LAY_SRC)/draw.tcl
# planted faults: each must make its named check fail (tests/signoff)
#   spacing    a met3 square 0.29 um from a trunk (met3.2: 0.3)         -> DRC
#   vcmc_gnd   M12's gate bar joined to its source strip (vcmc to gnd)  -> LVS (pins)
#   vl_open    the local rail strap cut between the halves               -> LVS (nets)
#   nmos_wide  input NMOS fingers 20 % wider in the layout only          -> LVS (property)
#   no_ring    the outer guard ring left out                             -> ring check
LAY_FAULTS := spacing vcmc_gnd vl_open nmos_wide no_ring

.PHONY: layout layout-update layout-leaf-check layout-png layout-faults

layout: $(LAY_DIR)/gm_unit/gm_unit.gds

# the leaf cells as their script draws them today
$(LAY_DIR)/draw/gm_half.mag: $(LAY_SRC)/gm_half.tcl $(LAY_LIB) $(LAY_SCH)
	@rm -rf $(@D)
	@$(LAY_DRAW) $(LAY_SRC)/gm_half.tcl $(@D)

layout-leaf-check: $(LAY_DIR)/draw/gm_half.mag
	@tclsh $(LAY_SRC)/leaf_check.tcl $(LAY_SRC) $(LAY_DIR)/draw

layout-update: $(LAY_DIR)/draw/gm_half.mag
	@tclsh $(LAY_SRC)/leaf_check.tcl -update $(LAY_SRC) $(LAY_DIR)/draw

# gm_unit tiled from the committed leaves (run-time copies in build/), then its GDS
$(LAY_DIR)/gm_unit/gm_unit.mag: $(LAY_LEAVES) $(LAY_SRC)/gm_unit.tcl $(LAY_LIB) | layout-leaf-check
	@rm -rf $(@D); mkdir -p $(@D); cp $(LAY_LEAVES) $(@D)/
	@$(LAY_DRAW) $(LAY_SRC)/gm_unit.tcl $(@D) -in $(@D)
$(LAY_DIR)/%/gm_unit.gds: $(LAY_DIR)/%/gm_unit.mag $(LAY_SRC)/gds.tcl
	@$(LAY_DRAW) $(LAY_SRC)/gds.tcl $(@D) -in $(@D) -cell gm_unit

# planted faults: the size and the short are drawn into the half, the others edit the tiling
LAY_HALF_FAULTS := nmos_wide vcmc_gnd
$(LAY_HALF_FAULTS:%=$(LAY_DIR)/fault_%/gm_unit.mag): $(LAY_DIR)/fault_%/gm_unit.mag: \
    $(LAY_SRC)/gm_half.tcl $(LAY_SRC)/gm_unit.tcl $(LAY_LIB) $(LAY_SCH)
	@rm -rf $(@D)
	@$(LAY_DRAW) $(LAY_SRC)/gm_half.tcl $(@D) -fault $*
	@$(LAY_DRAW) $(LAY_SRC)/gm_unit.tcl $(@D) -in $(@D) -fault $*
$(LAY_DIR)/fault_%/gm_unit.mag: $(LAY_LEAVES) $(LAY_SRC)/gm_unit.tcl $(LAY_LIB)
	@rm -rf $(@D); mkdir -p $(@D); cp $(LAY_LEAVES) $(@D)/
	@$(LAY_DRAW) $(LAY_SRC)/gm_unit.tcl $(@D) -in $(@D) -fault $*
layout-faults: $(LAY_FAULTS:%=$(LAY_DIR)/fault_%/gm_unit.mag)

layout-png: reports/gm_unit_layout.png
reports/gm_unit_layout.png: $(LAY_DIR)/gm_unit/gm_unit.gds $(LAY_SRC)/png.py
	@command -v klayout >/dev/null || { echo "ERROR: klayout not found (needed for the layout picture)"; exit 1; }
	klayout -zz -r $(LAY_SRC)/png.py -rd gds=$< -rd cell=gm_unit -rd out=$@
	@test -s $@ || { echo "ERROR: $@ not written"; exit 1; }
