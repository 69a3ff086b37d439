# Filter prototype (milestone 1): third-order elliptic Gm-C low-pass, hand analysis.
#   make filter   -> build/analysis/elliptic.tsv (name<TAB>value<TAB>unit) and elliptic.md
# The MIM density comes from an ngspice bench on the kit model (tt), run in build/sky130/tt by the
# shared runner (which stops on a failure line of the log); the analysis refuses an empty value.
.PHONY: filter test-analysis_filter

FILTER_TSV := $(BUILD)/analysis/elliptic.tsv
FILTER_MD  := $(BUILD)/analysis/elliptic.md
MIM_TSV    := $(BUILD)/sky130/tt/mim_density.tsv

LOSSY_MD   := $(BUILD)/analysis/lossy_ladder.md

filter: $(FILTER_TSV) $(FILTER_MD) $(LOSSY_MD)

# sensitivity of the ripple-band edge to the conductance left at the ladder's nodes (#5)
# (with the unit's measured noise beside the budget when make corners has run)
$(LOSSY_MD): analysis/lossy_ladder.py $(FILTER_TSV) $(VENV)/.stamp $(wildcard $(BUILD)/sky130/tt_27_1v80/gm_noise.tsv)
	$(PY) analysis/lossy_ladder.py $(FILTER_TSV) $(BUILD)/analysis/lossy_ladder.tsv $@ \
	  $(wildcard $(BUILD)/sky130/tt_27_1v80/gm_noise.tsv) > /dev/null

$(MIM_TSV): benches/sky130/mim_density.spice tcl/run_deck.tcl tcl/lib/spice.tcl
	@mkdir -p $(@D)
	@tclsh tcl/run_deck.tcl $< $(@D) > /dev/null
	@test -s $@ || { echo "ERROR: $< wrote no $@"; exit 1; }

# one recipe writes both files; the .md is made by the same run as the .tsv
$(FILTER_TSV): analysis/elliptic.py $(MIM_TSV) $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) analysis/elliptic.py $(MIM_TSV) $@ $(FILTER_MD)
$(FILTER_MD): $(FILTER_TSV)
	@test -s $@ || { echo "ERROR: $@ missing after elliptic.py"; exit 1; }

TEST_GROUPS += analysis_filter
test-analysis_filter: $(FILTER_TSV) tests/analysis/test_elliptic.py tests/fixtures/elliptic_reference.tsv
	$(call run_test,analysis_filter,$(PY) tests/analysis/test_elliptic.py $(FILTER_TSV) tests/fixtures/elliptic_reference.tsv)
