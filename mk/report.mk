# The main job's report: spec, conditions and every stage's summary, in flow order.
# in flow order; recursive (=) and second expansion because the later stages' fragments (sim.mk,
# ibias.mk, tune.mk) define their parts' names after this file is read
REPORT_PARTS = $(BUILD)/analysis/thesis_check.md $(BUILD)/analysis/sizing.md \
               $(BUILD)/analysis/elliptic.md $(LOSSY_MD) $(BUILD)/analysis/rc_spread.md $(BUDGET)/budget.md \
               $(SIM_DIR)/spec_report.md $(IBIAS_MD) $(TUNE_DIR)/tune_report.md \
               $(CAP_PLAN) $(LPF3_DIR)/lpf3_report.md $(VA_AGREE_TXT)

## report     build/report.md (the main job: runs every stage it needs)
report: $(BUILD)/report.md
.SECONDEXPANSION:
$(BUILD)/report.md: check spec-check $$(REPORT_PARTS) tcl/report.tcl spec/sky130.tsv spec/conditions.tsv
	@tclsh tcl/report.tcl $@ spec/sky130.tsv spec/conditions.tsv $(REPORT_PARTS)

## datasheet  datasheet/lpf3_elliptic.md with the magnitude plots, from the main job's runs
.PHONY: datasheet
DATASHEET := datasheet/lpf3_elliptic.md
datasheet: $(DATASHEET)
$(DATASHEET): $$(SIM_DIR)/spec_report.md $$(TUNE_DIR)/tune_report.md $$(LPF3_DIR)/lpf3_report.md $$(VA_AGREE_TXT) tcl/datasheet.tcl tcl/lib/svg.tcl
	@tclsh tcl/datasheet.tcl datasheet "$(SIM_CORNERS)" "$(LPF3_RC)"
