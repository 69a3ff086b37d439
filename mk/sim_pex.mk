# Stage (issue 14): the extracted gm_unit in the unit benches. The extraction (R+C, flattened: one
# subckt gm_unit with the schematic's pins) replaces the schematic cell in every bench that sim.mk
# runs at a corner (lock rail, unit current, HD3, gm and its -3 dB point, CMRR, output CM error,
# untuned gm, noise); cm_replica and the bench environment stay. The extracted cell finds its own
# lock rail: the tuning loop locks a replica that is itself a laid-out unit. tcl/check_pex.tcl holds
# both views against the spec table (through tcl/check_spec.tcl) and prints them side by side.
#   make pex-sim-ci   CI corners, short form: build/sky130_pex_short/pex_report.md, against build/sky130_short
#   make pex-sim      all corners: build/sky130_pex/pex_report.md, against build/sky130
#   make pex-standin  a STAND-IN netlist to develop against before the layout exists (NOT an
#                     extraction): make pex-sim-ci PEX_NETLIST=build/pex_sim/standin/gm_unit_standin.spice
# PEX_NETLIST is the extraction; its rule lives with the extraction. tcl/pex_netlist.tcl admits it
# (pins in order, kit devices, R and C only, total width per model and L as the schematic's) into a
# stamp that changes with its path or content, so every corner reruns when another netlist is given.
PEX_NETLIST ?= $(BUILD)/signoff/sky130/gm_unit/gm_unit_pex.spice
PEX_DIR     := $(BUILD)/sky130_pex
PEX_SHORT   := $(BUILD)/sky130_pex_short
PEX_OK      := $(BUILD)/pex_sim/netlist_check.txt
PEX_STANDIN := $(BUILD)/pex_sim/standin/gm_unit_standin.spice
PEX_CHECK    = tclsh tcl/check_pex.tcl -netlist $(PEX_NETLIST)
PEX_TCL     := tcl/check_pex.tcl tcl/check_spec.tcl

.PHONY: pex-sim pex-sim-ci pex-standin test-pex_sim test-pex_checker pex_force

# sim.mk's corner rules with the extracted cell (this file is read after sim.mk: mk/*.mk in name order)
$(eval $(call sim_rules,$(PEX_DIR),-gmcell $(PEX_NETLIST),$(PEX_OK)))
$(eval $(call sim_rules,$(PEX_SHORT),-short -gmcell $(PEX_NETLIST),$(PEX_OK)))

# runs every time (cheap), rewrites the stamp only when the netlist, its path or its census changed
$(PEX_OK): $(PEX_NETLIST) tcl/pex_netlist.tcl cells/sky130/gm_unit.spice pex_force
	@tclsh tcl/pex_netlist.tcl $(PEX_NETLIST) $@
pex_force: ;

pex-standin: $(PEX_STANDIN)
$(PEX_STANDIN): tcl/pex_standin.tcl tcl/lib/netedit.tcl cells/sky130/gm_unit.spice
	@tclsh tcl/pex_standin.tcl $@

## pex-sim-ci  extracted gm_unit at the CI corners (short form) beside the schematic: build/sky130_pex_short/pex_report.md
pex-sim-ci:
	@$(MAKE) --no-print-directory -j$(NPROC) $(call sim_targets,$(PEX_SHORT),$(SIM_CI)) $(call sim_targets,$(SIM_SHORT),$(SIM_CI))
	@$(PEX_CHECK) -sch $(SIM_SHORT) -pex $(PEX_SHORT) -corners ci -md $(PEX_SHORT)/pex_report.md

## pex-sim     extracted gm_unit at all corners beside the schematic: build/sky130_pex/pex_report.md
pex-sim:
	@$(MAKE) --no-print-directory -j$(NPROC) $(call sim_targets,$(PEX_DIR),$(SIM_CORNERS)) $(call sim_targets,$(SIM_DIR),$(SIM_CORNERS))
	@$(PEX_CHECK) -sch $(SIM_DIR) -pex $(PEX_DIR) -corners all -md $(PEX_DIR)/pex_report.md

# CI: the extracted cell at the CI corners held against the spec beside the schematic (fails until
# the extraction's rule exists: a missing netlist is a failure, not a skip); the side-by-side
# checker's gate edges on synthetic figures and the netlist admission's planted faults (no simulation).
TEST_GROUPS += pex_sim pex_checker
test-pex_sim: $(call sim_targets,$(PEX_SHORT),$(SIM_CI)) $(call sim_targets,$(SIM_SHORT),$(SIM_CI)) $(SIM_SPEC) $(PEX_TCL)
	$(call run_test,pex_sim,tclsh tests/pex/test_pex_ci.tcl $(SIM_SHORT) $(PEX_SHORT) "$(SIM_CI)" $(PEX_NETLIST))
test-pex_checker: $(SIM_SPEC) $(PEX_TCL) tests/pex/test_pex_checker.tcl tests/cases/pex_figs_good.tsv tests/cases/pex_gate_edges.tsv \
                  tests/pex/test_pex_netlist.tcl tcl/pex_netlist.tcl tcl/pex_standin.tcl cells/sky130/gm_unit.spice
	$(call run_test,pex_checker,rc=0; for t in test_pex_checker test_pex_netlist; do tclsh tests/pex/$$t.tcl || rc=1; done; exit $$rc)

# main-job report part: both views at every corner side by side (failing rows are shown; the file
# must exist)
$(PEX_DIR)/pex_report.md: $(call sim_targets,$(PEX_DIR),$(SIM_CORNERS)) $(call sim_targets,$(SIM_DIR),$(SIM_CORNERS)) $(PEX_TCL)
	@$(PEX_CHECK) -sch $(SIM_DIR) -pex $(PEX_DIR) -corners all -md $@ > /dev/null || true
	@test -s $@ || { echo "ERROR: $@ not written"; exit 1; }
