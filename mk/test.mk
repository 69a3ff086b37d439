# Test harness. Each stage fragment adds its groups to TEST_GROUPS and a rule test-<group> whose
# recipe is $(call run_test,<group>,<command>). Groups run in parallel; tests/run.tcl counts the
# PASS/FAIL lines and prints "N passed, N failed". A group whose prerequisites failed leaves no log
# and is counted as failed.
TESTLOG := $(BUILD)/tests

define run_test
@mkdir -p $(TESTLOG); ( $(2) ) > $(TESTLOG)/$(1).log 2>&1; echo $$? > $(TESTLOG)/$(1).rc; \
  echo "test group $(1): exit $$(cat $(TESTLOG)/$(1).rc)"
endef

# Cost, counted: during the run every recipe line goes through tests/lib/timed_shell (group, start,
# end into times.tsv) and the shared ngspice runner logs each run (spice_runs.tsv); TEST_GROUP is
# set per test-<group> target in the Makefile, after every fragment has added its groups, and make
# hands it to the prerequisites the target builds. tests/times.tcl prints the table.
ifdef TEST_TIMES
SHELL := $(CURDIR)/tests/lib/timed_shell
export TEST_TIMES SPICE_RUNLOG
endif

## test       all test groups in parallel; prints each group's time and ngspice runs, ends with "N passed, N failed"
test: venv check
	@rm -rf $(TESTLOG); mkdir -p $(TESTLOG); date +%s.%N > $(TESTLOG)/start
	@$(MAKE) --no-print-directory -k -j$(NPROC) SHORT=1 TEST_TIMES=$(CURDIR)/$(TESTLOG)/times.tsv \
	  SPICE_RUNLOG=$(CURDIR)/$(TESTLOG)/spice_runs.tsv $(addprefix test-,$(TEST_GROUPS)) || true
	@tclsh tests/times.tcl $(TESTLOG) $(TEST_GROUPS)
	@tclsh tests/run.tcl $(TESTLOG) $(TEST_GROUPS)

# the ngspice drivers: bad input fails loudly; every ngspice goes through the shared runner
TEST_GROUPS += runners
test-runners:
	$(call run_test,runners,rc=0; for t in tests/runners/test_bad_input.tcl tests/runners/test_one_runner.tcl; do \
	  tclsh $$t || rc=1; done; exit $$rc)

## study-cases  rewrite the studies' CI cases (tests/cases/sizing_*.tsv, rc_meas.tsv) from the main job's runs
# (the main job checks them: study-cases-check fails when a committed case differs from its run)
.PHONY: study-cases study-cases-check
study-cases: $(BUILD)/analysis/sizing.tsv $(RCS_MEAS)
	tclsh tests/cases/study_cases.tcl
study-cases-check: $(BUILD)/analysis/sizing.tsv $(RCS_MEAS)
	@tclsh tests/cases/study_cases.tcl -check
