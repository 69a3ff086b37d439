# Stage (issue 5; read after sim.mk, whose corner lists it uses): the filter block lpf3_elliptic (integrators, input stage, bias and tuning loop) at
# every corner, its Monte Carlo under mismatch, the capacitor plan, the planted faults.
#   make lpf3          all corners of spec/conditions.tsv + the R/C sections, 30 MC draws, then
#                      build/sky130_lpf3/lpf3_report.md (the rows against the table)
#   make lpf3-short    the CI corners, short form, 8 MC draws
#   make lpf3-mc       the Monte Carlo alone (build/sky130_lpf3_mc/lpf3_mc_summary.tsv) and that of
#                      one gm_unit (build/sky130_gm_mc/gm_mc_summary.tsv: offset, gm spread)
#   make cap-plan      node parasitics measured, capacitor plan against the netlist
# One folder per corner (build/sky130_lpf3[_short]/<corner>/lpf3.tsv), each ngspice run beside a
# copy of the kit spinit; corners run in parallel (make -j).
LPF3_DIR    := $(BUILD)/sky130_lpf3
LPF3_SHORT  := $(BUILD)/sky130_lpf3_short
LPF3_RC     := ll_27_1v80 hh_27_1v80 hl_27_1v80 lh_27_1v80
LPF3_ALL    := $(SIM_CORNERS) $(LPF3_RC)
LPF3_CI     := $(SIM_CI)
LPF3_MC     := $(BUILD)/sky130_lpf3_mc
LPF3_MCS    := $(BUILD)/sky130_lpf3_mc_short
GM_MC       := $(BUILD)/sky130_gm_mc
LPF3_DEPS   := $(wildcard cells/sky130/*.spice) $(wildcard benches/sky130/lpf3_*) benches/behav/lpf3_ac.spice \
               benches/behav/lpf3_hd3.spice benches/behav/dut_lpf3_transistor.inc tcl/lpf3_corner.tcl \
               tcl/lib/lpf3.tcl tcl/lib/spice.tcl
CAP_PLAN    := $(BUILD)/filter/cap_plan/cap_plan.md
.PHONY: lpf3 lpf3-short lpf3-mc cap-plan test-lpf3

$(LPF3_DIR)/%/lpf3.tsv: $(LPF3_DEPS)
	@tclsh tcl/lpf3_corner.tcl $* $(@D)
$(LPF3_SHORT)/%/lpf3.tsv: $(LPF3_DEPS)
	@tclsh tcl/lpf3_corner.tcl $* $(@D) -short
# planted faults (tests/cases/lpf3_<fault>.spice replaces the block's netlist), quick form, at every
# CI corner (make needs one pattern rule per corner: a rule has one stem). The half-width NMOS fault
# is held at all three (the current-fed rail hides it at tt); the others at typical.
define lpf3_fault_rule
$$(BUILD)/sky130_lpf3_fault_%/$(1)/lpf3.tsv: tests/cases/lpf3_%.spice $$(LPF3_DEPS)
	@tclsh tcl/lpf3_corner.tcl $(1) $$(@D) -short -quick -fault lpf3_elliptic=$$<
endef
$(foreach c,$(LPF3_CI),$(eval $(call lpf3_fault_rule,$(c))))
# the tuning-loop fault replaces the cell tune_loop itself (a copy of the same name)
$(BUILD)/sky130_lpf3_fault_tune_ro_open/tt_27_1v80/lpf3.tsv: tests/cases/tune_loop_ro_open.spice $(LPF3_DEPS)
	@tclsh tcl/lpf3_corner.tcl tt_27_1v80 $(@D) -short -quick -fault tune_loop=$<
LPF3_FAULT_TSV := $(LPF3_CI:%=$(BUILD)/sky130_lpf3_fault_half_nmos_intL/%/lpf3.tsv) \
                  $(BUILD)/sky130_lpf3_fault_vcmc_gnd_int1/tt_27_1v80/lpf3.tsv \
                  $(BUILD)/sky130_lpf3_fault_rail_open_int3/tt_27_1v80/lpf3.tsv \
                  $(BUILD)/sky130_lpf3_fault_tune_ro_open/tt_27_1v80/lpf3.tsv
# the job count is fixed, not the machine's: process j draws from seed 4242+j, so the split of the
# runs over processes decides which draws the figures are (8 on any machine: the same 30 draws)
$(LPF3_MC)/lpf3_mc_summary.tsv: $(LPF3_DEPS) tcl/lpf3_mc.tcl
	@tclsh tcl/lpf3_mc.tcl $(@D) -runs 30 -jobs 8
$(LPF3_MCS)/lpf3_mc_summary.tsv: $(LPF3_DEPS) tcl/lpf3_mc.tcl
	@tclsh tcl/lpf3_mc.tcl $(@D) -runs 8 -jobs 2
# one gm_unit under mismatch at the typical lock rail: the causes of the block's fc spread
$(GM_MC)/gm_mc_summary.tsv: $(SIM_DIR)/$(SIM_TYP)/gm_lock.tsv $(SIM_DEPS) benches/sky130/gm_mc.spice tcl/gm_mc.tcl
	@tclsh tcl/gm_mc.tcl $(@D) $< -runs 30
# where the fc spread comes from: the ideal ladder with the measured unit and lock-rail spreads
$(GM_MC)/mc_fc.md: $(GM_MC)/gm_mc_summary.tsv $(LPF3_MC)/lpf3_mc_summary.tsv analysis/mc_fc.py analysis/elliptic.py $(VENV)/.stamp
	@cd analysis && ../$(PY) mc_fc.py ../$(GM_MC)/gm_mc_summary.tsv ../$(LPF3_MC)/lpf3_mc_summary.tsv ../$@
$(CAP_PLAN): $(LPF3_DEPS) tcl/cap_plan.tcl $(FILTER_TSV)
	@tclsh tcl/cap_plan.tcl $(@D) > /dev/null
	@test -s $@ || { echo "ERROR: $@ not written"; exit 1; }

## lpf3       filter block at every corner + R/C sections + 30 MC draws (build/sky130_lpf3/lpf3_report.md)
lpf3: $(LPF3_DIR)/lpf3_report.md
	@cat $(LPF3_DIR)/lpf3_report.txt
# the report is written whether rows pass or not (the main job shows failing rows)
$(LPF3_DIR)/lpf3_report.md: $(LPF3_ALL:%=$(LPF3_DIR)/%/lpf3.tsv) $(LPF3_MC)/lpf3_mc_summary.tsv $(GM_MC)/gm_mc_summary.tsv $(GM_MC)/mc_fc.md \
                            tcl/check_lpf3.tcl spec/sky130.tsv
	@tclsh tcl/check_lpf3.tcl -dir $(LPF3_DIR) -corners "$(LPF3_ALL)" -mc $(LPF3_MC) -unitmc $(GM_MC) -md $@ > $(LPF3_DIR)/lpf3_report.txt; \
	  echo $$? > $(LPF3_DIR)/lpf3_report.rc
	@test -s $@ || { echo "ERROR: $@ not written"; exit 1; }

## lpf3-short filter block at the CI corners (short form) and 8 MC draws
lpf3-short: $(LPF3_CI:%=$(LPF3_SHORT)/%/lpf3.tsv) $(LPF3_MCS)/lpf3_mc_summary.tsv
	@tclsh tcl/check_lpf3.tcl -dir $(LPF3_SHORT) -corners "$(LPF3_CI)" -mc $(LPF3_MCS)

## lpf3-mc    Monte Carlo of the block (30 draws, tt_mm, fixed seeds) and of one gm_unit
lpf3-mc: $(LPF3_MC)/lpf3_mc_summary.tsv $(GM_MC)/gm_mc_summary.tsv $(GM_MC)/mc_fc.md

## cap-plan   capacitor plan from the measured node parasitics (build/filter/cap_plan/cap_plan.md)
cap-plan: $(CAP_PLAN)
	@cat $(CAP_PLAN)

TEST_GROUPS += lpf3
test-lpf3: $(LPF3_CI:%=$(LPF3_SHORT)/%/lpf3.tsv) $(LPF3_MCS)/lpf3_mc_summary.tsv \
           $(LPF3_FAULT_TSV) $(CAP_PLAN) tests/lpf3/test_lpf3.tcl
	$(call run_test,lpf3,tclsh tests/lpf3/test_lpf3.tcl $(LPF3_SHORT) "$(LPF3_CI)" $(LPF3_MCS) $(BUILD))

