# Sizing: transistor-level probe of the core over sections, temperatures and CM-ground offsets,
# then analysis/sizing.py picks the CM ground, the rail window and the unit width.
PROBE_SECTIONS := tt ss ff sf fs
PROBE_TEMPS    := -40 0 27 70 85
PROBE_DVCM     := -0.35 -0.30 -0.25 -0.20 -0.15
# CI short form (make test sets SHORT=1): the chosen CM-ground offset at the in-range
# temperatures only; the full scan above is the main job's.
ifeq ($(SHORT),1)
PROBE_TEMPS    := 0 27 70
PROBE_DVCM     := -0.30
endif
PROBE_CASES    := $(foreach s,$(PROBE_SECTIONS),$(foreach t,$(PROBE_TEMPS),$(foreach d,$(PROBE_DVCM),$(s)_$(t)_$(d))))
PROBE_TSVS     := $(foreach c,$(PROBE_CASES),$(BUILD)/sky130/probe/$(c)/probe.tsv)

$(BUILD)/sky130/probe/%/probe.tsv: benches/sky130/core_probe.spice tcl/core_probe.tcl tcl/lib/spice.tcl
	@tclsh tcl/core_probe.tcl $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) $(word 3,$(subst _, ,$*)) $(@D)

## probe      transistor-level core probe: gm, current, HD3 vs local rail (80 cases, parallel)
probe: $(PROBE_TSVS)

## sizing     widths, CM ground and rail window from the hand analysis and the probe
sizing: $(BUILD)/analysis/sizing.tsv
$(BUILD)/analysis/sizing.tsv: analysis/sizing.py $(PROBE_TSVS) $(BUILD)/analysis/sky130_devices.tsv $(VENV)/.stamp analysis/thesis_dc.py
	@mkdir -p $(@D); $(PY) analysis/sizing.py --probe $(BUILD)/sky130/probe --devices $(BUILD)/analysis/sky130_devices.tsv --out $@ --md $(BUILD)/analysis/sizing.md

TEST_GROUPS += sizing
test-sizing: $(BUILD)/analysis/sizing.tsv tests/sizing/test_sizing.py
	$(call run_test,sizing,$(PY) tests/sizing/test_sizing.py $(BUILD)/analysis/sizing.tsv $(BUILD)/analysis/sky130_devices.tsv $(BUILD)/sky130/probe)
$(BUILD)/analysis/sizing.md: $(BUILD)/analysis/sizing.tsv
	@test -s $@ || { echo "ERROR: $@ missing after sizing.py"; exit 1; }
