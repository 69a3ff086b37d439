# R/C spread stage: unit res_xhigh_po and mim_m3_1 over the combined-lib sections and -40/27/85 C,
# then the R*C / fc spread and the resistor-tap trim (build/analysis/rc_spread.{tsv,md}).
RCS_DIR      := $(BUILD)/sky130/rcspread
RCS_MEAS     := $(RCS_DIR)/rc_meas.tsv
RCS_DECK     := benches/sky130/rc_spread.spice
RCS_RUNNER   := tcl/rc_spread.tcl
RCS_SECTIONS := tt ll hh hl lh ss ff sf fs
RCS_TEMPS    := -40 27 85
RCS_OUT      := $(BUILD)/analysis/rc_spread.tsv $(BUILD)/analysis/rc_spread.md

## rcspread   R/C process+temperature spread and fc trim (build/analysis/rc_spread.md)
rcspread: $(RCS_OUT)

# one ngspice per case, NPROC at a time (separate processes beat ngspice threads)
$(RCS_MEAS): $(RCS_DECK) $(RCS_RUNNER)
	tclsh $(RCS_RUNNER) -deck $(RCS_DECK) -out $(RCS_DIR) -sections "$(RCS_SECTIONS)" \
	  -temps "$(RCS_TEMPS)" -j $(NPROC)

# both outputs come from one run (grouped target)
$(RCS_OUT) &: $(VENV)/.stamp $(RCS_MEAS) analysis/rc_spread.py
	@mkdir -p $(BUILD)/analysis
	$(PY) analysis/rc_spread.py $(RCS_MEAS) $(PDK_ROOT) $(BUILD)/analysis/rc_spread.tsv \
	  $(BUILD)/analysis/rc_spread.md

# make test (SHORT=1): the analysis on the committed case (tests/cases/rc_meas.tsv, from
# tests/cases/study_cases.tcl after make rcspread) and tt, ll, hh at 27 C run live against it.
# After make rcspread, a plain make test-analysis_rc holds the full characterisation instead.
RCS_LIVE     := $(BUILD)/sky130/rcspread_live/rc_meas.tsv
RCS_CASE     := $(BUILD)/rc_case
$(RCS_LIVE): $(RCS_DECK) $(RCS_RUNNER) tcl/lib/spice.tcl
	tclsh $(RCS_RUNNER) -deck $(RCS_DECK) -out $(@D) -sections "tt ll hh" -temps 27 -j $(NPROC)
$(RCS_CASE)/rc_spread.tsv $(RCS_CASE)/rc_spread.md &: $(VENV)/.stamp tests/cases/rc_meas.tsv analysis/rc_spread.py
	@mkdir -p $(RCS_CASE)
	$(PY) analysis/rc_spread.py tests/cases/rc_meas.tsv $(PDK_ROOT) $(RCS_CASE)/rc_spread.tsv $(RCS_CASE)/rc_spread.md

TEST_GROUPS += analysis_rc
ifeq ($(SHORT),1)
test-analysis_rc: $(RCS_CASE)/rc_spread.tsv $(RCS_LIVE) tests/analysis/test_rc_spread.py
	$(call run_test,analysis_rc,$(PY) tests/analysis/test_rc_spread.py tests/cases/rc_meas.tsv \
	  $(RCS_CASE)/rc_spread.tsv $(RCS_RUNNER) $(RCS_DECK) $(RCS_LIVE))
else
test-analysis_rc: $(RCS_OUT) tests/analysis/test_rc_spread.py
	$(call run_test,analysis_rc,$(PY) tests/analysis/test_rc_spread.py $(RCS_MEAS) \
	  $(BUILD)/analysis/rc_spread.tsv $(RCS_RUNNER) $(RCS_DECK))
endif
