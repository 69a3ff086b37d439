# Verilog-A views (issue 6): the transconductor model gm_cell and the behavioural filter
# lpf3_elliptic, compiled by OpenVAF into build/veriloga/*.osdi and loaded by ngspice (pre_osdi);
# the model's parameters extracted per corner from the transistor cell into veriloga/params/
# (small text, committed); the agreement of the two views (tcl/agree.tcl).
#   make va          compile the models (an OpenVAF error fails the make)
#   make va-extract  re-extract veriloga/params/<corner>.tsv for every corner of the corner set
#                    whose inputs changed (make -B va-extract: all of them)
#   make va-lpf3     behavioural filter figures against the hand analysis and the spec
#   make va-agree    behavioural against transistor at the typical and extreme corners (table)
VA_DIR     := $(BUILD)/veriloga
VA_MODELS  := gm_cell lpf3_elliptic
VA_OSDI    := $(VA_MODELS:%=$(VA_DIR)/%.osdi)
# spec/conditions.tsv corner_set: {tt ss ff sf fs} x {0, 27, 70 C} x {1.71, 1.80, 1.89 V}
VA_CORNERS := $(foreach s,tt ss ff sf fs,$(foreach t,0 27 70,$(foreach v,1v71 1v80 1v89,$(s)_$(t)_$(v))))
VA_CI      := tt_27_1v80 ss_0_1v71 fs_70_1v89
VA_PARAMS  := $(VA_CORNERS:%=veriloga/params/%.tsv)
VA_EXTRACT_DEPS := benches/behav/extract_gm.spice tcl/va_extract.tcl tcl/va_fit.tcl tcl/lib/spice.tcl \
                   cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice cells/sky130/rail_pass.spice cells/sky130/cm_fb.spice \
                   benches/sky130/gm_env.inc
# the Tcl drivers run their own ngspice processes in parallel
export VA_JOBS ?= $(NPROC)

.PHONY: va va-extract va-lpf3 va-agree test-veriloga

## va         compile the Verilog-A models (build/veriloga/*.osdi)
va: $(VA_OSDI)

$(VA_DIR)/%.osdi: veriloga/%.va veriloga/gm_func.vams
	@mkdir -p $(@D)
	@rm -f $@
	openvaf -I veriloga $< -o $@

## va-extract gm_cell parameters per corner from the transistor cell (veriloga/params/*.tsv)
va-extract: $(VA_PARAMS)

# one ngspice per corner; the parameter file is written through a temporary and renamed, so a
# failed extraction leaves the previous file alone and stops the make
veriloga/params/%.tsv: $(VA_EXTRACT_DEPS)
	@tclsh tcl/va_extract.tcl $* $(VA_DIR)/extract/$* $@

## va-lpf3    behavioural filter: ideal-cell check and figures with the extracted parameters
va-lpf3: $(VA_OSDI) $(FILTER_TSV) $(VA_CI:%=veriloga/params/%.tsv)
	tclsh tcl/va_lpf3_check.tcl -corners "$(VA_CI)"

## va-agree   view agreement table at tt_27_1v80, ss_0_1v71, fs_70_1v89
va-agree: $(VA_OSDI) $(FILTER_TSV) $(VA_CI:%=veriloga/params/%.tsv)
	tclsh tcl/agree.tcl

# The test reads the committed parameter files (order-only: a test run never rewrites them; a
# cell changed since the extraction shows up as a note and, if it matters, as agreement misses).
TEST_GROUPS += veriloga
test-veriloga: $(VA_OSDI) $(FILTER_TSV) tests/veriloga/test_veriloga.tcl tests/cases/gm_cell_cubic_flipped.va \
               | $(VA_CI:%=veriloga/params/%.tsv)
	$(call run_test,veriloga,tclsh tests/veriloga/test_veriloga.tcl)

# main-job report part: the agreement table in its full form. A miss is a row the datasheet shows
# as FAIL, so make goes on; a run that stopped before comparing every corner wrote no rows file,
# and that fails here.
VA_AGREE_TXT := $(VA_DIR)/agree_report.txt
VA_AGREE_TSV := $(VA_DIR)/agree_rows.tsv
$(VA_AGREE_TXT): $(VA_OSDI) $(FILTER_TSV) $(VA_CI:%=veriloga/params/%.tsv) tcl/agree.tcl $(wildcard cells/sky130/*.spice) \
                 $(wildcard benches/behav/*)
	@mkdir -p $(@D)
	@tclsh tcl/agree.tcl -full -tsv $(VA_AGREE_TSV) > $@ 2>&1 || test -s $(VA_AGREE_TSV) || \
	  { cat $@; echo "ERROR: tcl/agree.tcl stopped before comparing every corner (see $@)"; rm -f $@; exit 1; }
