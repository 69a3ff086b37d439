# Stage (issue 3): gm_unit and cm_replica benches over the PVT corners of spec/conditions.tsv, and
# the spec check of their figures.
#   make sim CORNER=tt_27_1v80   one corner (build/sky130/<corner>/<bench>.tsv)
#   make corners                 all 45 corners in parallel (make -j), then the spec table
#   make check-corners           the spec table of all corners; fails on any failing row
#                                (the brief's "check": that name is the tool check of the Makefile)
#   make sim-ci                  the short form at the CI corners (build/sky130_short)
#   make corners-outside         -40 and 85 C at 1.80 V, reported only (conditions.tsv temperature)
# Every corner runs in its own folder with its own .spiceinit; the lock stage (rail search) of a
# corner runs first, the other benches need it and the tt_27_1v80 lock rail (untuned gm).
SIM_DIR     := $(BUILD)/sky130
SIM_SHORT   := $(BUILD)/sky130_short
SIM_CHECK   := tclsh tcl/check_spec.tcl
SIM_CORNERS := $(shell tclsh tcl/check_spec.tcl -list all)
SIM_CI      := $(shell tclsh tcl/check_spec.tcl -list ci)
SIM_TYP     := $(shell tclsh tcl/check_spec.tcl -list typ)
SIM_OUTSIDE := $(foreach s,tt ss ff sf fs,$(s)_-40_1v80 $(s)_85_1v80)
SIM_CELLS   := cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice
SIM_TCL     := tcl/corner.tcl tcl/lib/spice.tcl
SIM_LOCKDEP := $(SIM_CELLS) $(SIM_TCL) benches/sky130/gm_env.inc benches/sky130/gm_lock.spice
SIM_DEPS    := $(SIM_LOCKDEP) $(filter-out benches/sky130/gm_mc.spice,$(wildcard benches/sky130/gm_*.spice))
# (gm_mc.spice is the Monte Carlo of sim_lpf3.mk, not a corner bench: an edit of it reruns no corner)
SIM_SPEC    := spec/sky130.tsv spec/conditions.tsv tcl/check_spec.tcl
# planted faults (tests/cases): copies of gm_unit that the spec check must catch
SIM_FAULTS  := half_nmos pmos_body_rail

.PHONY: sim corners check-corners sim-ci corners-outside

# sim_rules DIR, corner.tcl options, extra prerequisites: lock and bench stamps of every corner in DIR
define sim_rules
$(1)/%/gm_lock.tsv: $(SIM_LOCKDEP) $(3)
	@tclsh tcl/corner.tcl $$* $$(@D) -stage lock $(2)
$(1)/%/bench.stamp: $(1)/%/gm_lock.tsv $(1)/$(SIM_TYP)/gm_lock.tsv $(SIM_DEPS) $(3)
	@tclsh tcl/corner.tcl $$* $$(@D) -stage rest -fixedrail $(1)/$(SIM_TYP)/gm_lock.tsv $(2)
	@touch $$@
endef
# The lock results are made by a pattern rule only: make would treat them as intermediates, delete
# them after the run and then not remake a deleted one. Every goal below names them explicitly
# (sim_targets), which keeps them ordinary targets with any make; .NOTINTERMEDIATE says so to 4.4+.
.NOTINTERMEDIATE: $(BUILD)/sky130%/gm_lock.tsv
sim_targets = $(foreach c,$(2),$(1)/$(c)/gm_lock.tsv $(1)/$(c)/bench.stamp)
$(eval $(call sim_rules,$(SIM_DIR),,))
$(eval $(call sim_rules,$(SIM_SHORT),-short,))
# a faulty cell runs at the good cell's lock rail of the same corner (-lockfrom): the tuning loop
# locks its replica, not the faulty cell
$(foreach f,$(SIM_FAULTS),$(eval $(call sim_rules,$(BUILD)/sky130_fault_$(f),-short -gmcell tests/cases/gm_unit_$(f).spice -lockfrom $(SIM_SHORT),tests/cases/gm_unit_$(f).spice $(SIM_SHORT)/%/gm_lock.tsv)))

## sim        one corner: make sim CORNER=tt_27_1v80 (section_temp_supply)
sim:
	@test -n "$(CORNER)" || { echo "ERROR: make sim needs CORNER=<section>_<temp>_<supply>, e.g. CORNER=tt_27_1v80"; exit 1; }
	@tclsh tcl/corner.tcl '$(CORNER)' $(SIM_DIR)/_validate -stage validate
	@$(MAKE) --no-print-directory $(call sim_targets,$(SIM_DIR),$(CORNER))
	@$(SIM_CHECK) -dir $(SIM_DIR) -corners '$(CORNER)' || true

## corners    all corners of spec/conditions.tsv (parallel), then the spec table (build/sky130/spec_report.md)
# (the corners run NPROC at a time even when make was called without -j: one ngspice per process)
corners:
	@$(MAKE) --no-print-directory -j$(NPROC) $(call sim_targets,$(SIM_DIR),$(SIM_CORNERS))
	@$(SIM_CHECK) -dir $(SIM_DIR) -corners all -md $(SIM_DIR)/spec_report.md \
	  || echo "spec check: rows FAIL above (make check-corners exits non-zero on them)"

## check-corners  spec table of all corners; exit 1 on a failing row or a missing figure
check-corners: $(SIM_SPEC)
	@$(MAKE) --no-print-directory -j$(NPROC) $(call sim_targets,$(SIM_DIR),$(SIM_CORNERS))
	@$(SIM_CHECK) -dir $(SIM_DIR) -corners all -md $(SIM_DIR)/spec_report.md

## sim-ci     short form at the CI corners (build/sky130_short/spec_report.md)
sim-ci:
	@$(MAKE) --no-print-directory -j$(NPROC) $(call sim_targets,$(SIM_SHORT),$(SIM_CI))
	@$(SIM_CHECK) -dir $(SIM_SHORT) -corners ci -md $(SIM_SHORT)/spec_report.md

## corners-outside  -40 and 85 C (outside the narrowed range): figures reported, not held
corners-outside:
	@$(MAKE) --no-print-directory -j$(NPROC) $(call sim_targets,$(SIM_DIR),$(SIM_OUTSIDE))
	@$(SIM_CHECK) -dir $(SIM_DIR) -corners '$(SIM_OUTSIDE)' -md $(SIM_DIR)/spec_report_outside.md || true

# CI: the short form at the CI corners held against the table, the planted faults, the checker's
# own loud failures.
TEST_GROUPS += sim_ci sim_fault sim_checker
.PHONY: test-sim_ci test-sim_fault test-sim_checker
test-sim_ci: $(call sim_targets,$(SIM_SHORT),$(SIM_CI)) $(SIM_SPEC)
	$(call run_test,sim_ci,tclsh tests/sim/test_ci_spec.tcl $(SIM_SHORT) "$(SIM_CI)")
test-sim_fault: $(foreach f,$(SIM_FAULTS),$(call sim_targets,$(BUILD)/sky130_fault_$(f),$(SIM_CI))) \
                $(call sim_targets,$(SIM_SHORT),$(SIM_CI)) $(SIM_SPEC)
	$(call run_test,sim_fault,tclsh tests/sim/test_planted_fault.tcl $(SIM_SHORT) $(BUILD) "$(SIM_CI)")
test-sim_checker: $(SIM_SPEC) $(SIM_TCL)
	$(call run_test,sim_checker,tclsh tests/sim/test_check_spec.tcl)

# main-job report part: the spec table of all corners (failing rows are shown, the file must exist)
$(SIM_DIR)/spec_report.md: $(call sim_targets,$(SIM_DIR),$(SIM_CORNERS)) $(SIM_SPEC)
	@$(SIM_CHECK) -dir $(SIM_DIR) -corners all -md $@ > /dev/null || true
	@test -s $@ || { echo "ERROR: $@ not written"; exit 1; }
