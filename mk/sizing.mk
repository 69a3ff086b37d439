# Sizing: transistor-level probe of the core over sections, temperatures and CM-ground offsets,
# then analysis/sizing.py picks the CM ground, the rail window and the unit width.
PROBE_SECTIONS := tt ss ff sf fs
PROBE_TEMPS    := -40 0 27 70 85
PROBE_DVCM     := -0.35 -0.30 -0.25 -0.20 -0.15
PROBE_CASES    := $(foreach s,$(PROBE_SECTIONS),$(foreach t,$(PROBE_TEMPS),$(foreach d,$(PROBE_DVCM),$(s)_$(t)_$(d))))
PROBE_TSVS     := $(foreach c,$(PROBE_CASES),$(BUILD)/sky130/probe/$(c)/probe.tsv)

$(BUILD)/sky130/probe/%/probe.tsv: benches/sky130/core_probe.spice tcl/core_probe.tcl tcl/lib/spice.tcl
	@tclsh tcl/core_probe.tcl $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) $(word 3,$(subst _, ,$*)) $(@D)

## probe      transistor-level core probe: gm, current, HD3 vs local rail (125 cases, parallel)
probe: $(PROBE_TSVS)

## sizing     widths, CM ground and rail window from the hand analysis and the probe
sizing: $(BUILD)/analysis/sizing.tsv
$(BUILD)/analysis/sizing.tsv: analysis/sizing.py $(PROBE_TSVS) $(BUILD)/analysis/sky130_devices.tsv $(VENV)/.stamp analysis/thesis_dc.py
	@mkdir -p $(@D); $(PY) analysis/sizing.py --probe $(BUILD)/sky130/probe --devices $(BUILD)/analysis/sky130_devices.tsv --out $@ --md $(BUILD)/analysis/sizing.md

# make test (SHORT=1): the study's committed case (tests/cases/sizing_*.tsv, from
# tests/cases/study_cases.tcl after make sizing) through analysis/sizing.py, held against one live
# probe case (tt/27 C at the chosen offset) and the live device fits at tt, sf, fs, 27 C. After
# make sizing, a plain make test-sizing holds the full study instead.
SIZING_CASE    := $(BUILD)/sizing_case
SIZING_DVCM    := $(shell grep -v '^\#' tests/cases/sizing_probe.tsv | sed -n 2p | cut -f3)
SIZING_LIVE    := $(BUILD)/sky130/probe/tt_27_$(SIZING_DVCM)/probe.tsv $(foreach s,tt sf fs,$(BUILD)/sky130/devchar/$(s)_27/devchar.tsv)
$(SIZING_CASE)/sizing.tsv: analysis/sizing.py tests/cases/sizing_probe.tsv tests/cases/sizing_devices.tsv $(VENV)/.stamp analysis/thesis_dc.py
	@mkdir -p $(@D); $(PY) analysis/sizing.py --probe tests/cases/sizing_probe.tsv --devices tests/cases/sizing_devices.tsv \
	  --out $@ --md $(SIZING_CASE)/sizing.md

TEST_GROUPS += sizing
ifeq ($(SHORT),1)
test-sizing: $(SIZING_CASE)/sizing.tsv $(SIZING_LIVE) tests/sizing/test_sizing.py
	$(call run_test,sizing,$(PY) tests/sizing/test_sizing.py $(SIZING_CASE)/sizing.tsv tests/cases/sizing_devices.tsv \
	  tests/cases/sizing_probe.tsv $(BUILD)/sky130/probe $(BUILD)/sky130/devchar)
else
test-sizing: $(BUILD)/analysis/sizing.tsv tests/sizing/test_sizing.py
	$(call run_test,sizing,$(PY) tests/sizing/test_sizing.py $(BUILD)/analysis/sizing.tsv $(BUILD)/analysis/sky130_devices.tsv \
	  $(BUILD)/sky130/probe)
endif
$(BUILD)/analysis/sizing.md: $(BUILD)/analysis/sizing.tsv
	@test -s $@ || { echo "ERROR: $@ missing after sizing.py"; exit 1; }
