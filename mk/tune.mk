# Stage (issue 4): gm tuning loop (tune_loop, rail_pass) on the real reference (ibias_ref), with a
# served rail; lock, power-up (fast/slow), loop gain, PSRR at every corner, gm*R tracking at the
# R/C sections.
#   make tune        all 45 PVT corners + ll hh hl lh, then build/sky130_tune/tune_report.txt
#   make tune-short  the CI corners (short form) + ll/hh
# Results per corner: build/sky130_tune[_short]/<corner>/tune_*.tsv.
TUNE_DIR    := $(BUILD)/sky130_tune
TUNE_SHORTD := $(BUILD)/sky130_tune_short
TUNE_FAULTD := $(BUILD)/sky130_tune_fault_open_drain
TUNE_RC     := ll_27_1v80 hh_27_1v80 hl_27_1v80 lh_27_1v80
TUNE_ALL    := $(SIM_CORNERS) $(TUNE_RC)
TUNE_CI     := $(SIM_CI) ll_27_1v80 hh_27_1v80
TUNE_DEPS   := cells/sky130/tune_loop.spice cells/sky130/rail_pass.spice cells/sky130/ibias_ref.spice \
               cells/sky130/vcm_gen.spice cells/sky130/bias_top.spice \
               $(SIM_CELLS) benches/sky130/tune_env.inc $(wildcard benches/sky130/tune_*.spice) \
               tcl/tune_corner.tcl tcl/lib/spice.tcl
.PHONY: tune tune-short test-tune

$(TUNE_DIR)/%/tune.stamp: $(TUNE_DEPS)
	@tclsh tcl/tune_corner.tcl $* $(@D) && touch $@
$(TUNE_SHORTD)/%/tune.stamp: $(TUNE_DEPS)
	@tclsh tcl/tune_corner.tcl $* $(@D) -short && touch $@
# planted fault: the served rail's pass device with its drain off the rail (tests/cases)
$(TUNE_FAULTD)/%/tune.stamp: $(TUNE_DEPS) tests/cases/rail_pass_open_drain.spice
	@tclsh tcl/tune_corner.tcl $* $(@D) -short -rpserved tests/cases/rail_pass_open_drain.spice && touch $@

# planted fault: tune_loop with its loop-gain resistor opened (tests/cases): the loop oscillates
TUNE_FAULTRO := $(BUILD)/sky130_tune_fault_ro_open
$(TUNE_FAULTRO)/%/tune.stamp: $(TUNE_DEPS) tests/cases/tune_loop_ro_open.spice
	@tclsh tcl/tune_corner.tcl $* $(@D) -short -tlcell tests/cases/tune_loop_ro_open.spice && touch $@

# planted fault: tune_loop with Rt of fixed resistors (tests/cases): gm stops tracking the kit's R
TUNE_FAULTRT := $(BUILD)/sky130_tune_fault_rt_fixed
$(TUNE_FAULTRT)/%/tune.stamp: $(TUNE_DEPS) tests/cases/tune_loop_rt_fixed.spice
	@tclsh tcl/tune_corner.tcl $* $(@D) -short -tlcell tests/cases/tune_loop_rt_fixed.spice && touch $@

# planted fault: tune_loop with Rt units drawn short (tests/cases): the lock needs more rail than there is
TUNE_FAULTRS := $(BUILD)/sky130_tune_fault_rt_short
$(TUNE_FAULTRS)/%/tune.stamp: $(TUNE_DEPS) tests/cases/tune_loop_rt_short.spice
	@tclsh tcl/tune_corner.tcl $* $(@D) -short -tlcell tests/cases/tune_loop_rt_short.spice && touch $@

## tune       tuning loop at all corners + R/C sections (build/sky130_tune/tune_report.txt)
tune: $(TUNE_DIR)/tune_report.md
	@cat $(TUNE_DIR)/tune_report.txt
# the report is written whether rows pass or not (the main job shows failing rows); make tune
# then exits non-zero on a failing row through the status kept beside it
$(TUNE_DIR)/tune_report.md: $(TUNE_ALL:%=$(TUNE_DIR)/%/tune.stamp) tcl/check_tune.tcl
	@tclsh tcl/check_tune.tcl -dir $(TUNE_DIR) -corners "$(TUNE_ALL)" -gmdir $(SIM_DIR) > $(TUNE_DIR)/tune_report.txt; \
	  echo $$? > $(TUNE_DIR)/tune_report.rc
	@{ echo "# Tuning loop (tcl/check_tune.tcl, all corners)"; echo; echo '```'; cat $(TUNE_DIR)/tune_report.txt; echo '```'; } > $@

## tune-short tuning loop, short form at the CI corners + ll/hh
tune-short: $(TUNE_CI:%=$(TUNE_SHORTD)/%/tune.stamp)
	@tclsh tcl/check_tune.tcl -dir $(TUNE_SHORTD) -corners "$(TUNE_CI)"

TEST_GROUPS += tune
test-tune: $(TUNE_CI:%=$(TUNE_SHORTD)/%/tune.stamp) $(TUNE_FAULTD)/tt_27_1v80/tune.stamp $(TUNE_FAULTRO)/tt_27_1v80/tune.stamp \
           $(addprefix $(TUNE_FAULTRT)/,$(addsuffix /tune.stamp,tt_27_1v80 ll_27_1v80 hh_27_1v80)) $(TUNE_FAULTRS)/ss_0_1v71/tune.stamp
	$(call run_test,tune,tclsh tests/tune/test_tune.tcl $(TUNE_SHORTD) "$(TUNE_CI)" $(TUNE_FAULTD) $(TUNE_FAULTRO) $(TUNE_FAULTRT) $(TUNE_FAULTRS))

# vcm_gen: the device-level CM ground against the ideal bench finder, on each corner's lock rail
VCMGEN_DEPS := cells/sky130/vcm_gen.spice cells/sky130/ibias_ref.spice $(SIM_CELLS) \
               benches/sky130/vcm_gen.spice benches/sky130/gm_env.inc tcl/vcm_gen_corner.tcl tcl/lib/spice.tcl
$(SIM_DIR)/%/vcm_gen.tsv: $(SIM_DIR)/%/gm_lock.tsv $(VCMGEN_DEPS)
	@tclsh tcl/vcm_gen_corner.tcl $* $(SIM_DIR) $(@D)
$(SIM_SHORT)/%/vcm_gen.tsv: $(SIM_SHORT)/%/gm_lock.tsv $(VCMGEN_DEPS)
	@tclsh tcl/vcm_gen_corner.tcl $* $(SIM_SHORT) $(@D)
## vcm-gen    device-level CM ground at every corner against the ideal finder
.PHONY: vcm-gen
vcm-gen: $(SIM_CORNERS:%=$(SIM_DIR)/%/vcm_gen.tsv)
	@tclsh tests/tune/test_vcm_gen.tcl $(SIM_DIR) "$(SIM_CORNERS)"
# planted fault: one offset-resistor unit missing (tests/cases/vcm_gen_offset_asym.spice), at tt
VCMGEN_FAULTD := $(BUILD)/sky130_vcmgen_fault
$(VCMGEN_FAULTD)/tt_27_1v80/vcm_gen.tsv: $(SIM_SHORT)/tt_27_1v80/gm_lock.tsv $(VCMGEN_DEPS) tests/cases/vcm_gen_offset_asym.spice
	@tclsh tcl/vcm_gen_corner.tcl tt_27_1v80 $(SIM_SHORT) $(@D) tests/cases/vcm_gen_offset_asym.spice
TEST_GROUPS += vcm_gen
test-vcm_gen: $(SIM_CI:%=$(SIM_SHORT)/%/vcm_gen.tsv) $(VCMGEN_FAULTD)/tt_27_1v80/vcm_gen.tsv
	$(call run_test,vcm_gen,tclsh tests/tune/test_vcm_gen.tcl $(SIM_SHORT) "$(SIM_CI)" $(VCMGEN_FAULTD))
