# Stage: the architecture point (make budget). Measured kit coefficients, the noise formula of the
# ladder, the wiring and area models of a dense floorplan, the ladder's mismatch sensitivities and
# the chosen unit and ladder point, checked at transistor level. Every figure of build/budget/budget.md
# is computed from coefficients measured here (nothing typed in), and reports/budget.md quotes it.
#   make budget        everything below, then build/budget/budget.md
# Each part runs in its own folder of build/budget/.
BUDGET := $(BUILD)/budget
.PHONY: budget budget-kit budget-noise budget-floorplan budget-mismatch budget-point

## budget     architecture point: kit coefficients, noise, wiring/area, mismatch, chosen point (build/budget/budget.md)
budget: budget-kit budget-noise budget-floorplan budget-mismatch budget-point

# ---- kit coefficients (pair mismatch, channel noise, flicker corner, MIM density) -------------
# (section: kit)
#   make budget-kit       build/budget/kit/kit_coeffs.{tsv,md}: pair mismatch of the three device
#                         types (tt_mm, 27 C, 11 sizes x 200 draws x 4 pairs, fixed seeds), channel
#                         noise and flicker corner at gm_unit's own tt/27 C operating point (its lock
#                         rail, searched here), MIM density (the filter stage's bench and fit, run here again)
#   make budget-kit-case  rewrite the CI case tests/cases/budget_kit.tsv from the mismatch runs
# The runs are chained (lock rail, mismatch, noise, MIM) so that no more than two ngspice processes
# of this part run at a time (each driver runs two at a time), whatever make's -j.
KIT_DIR   := $(BUDGET)/kit
KIT_MC    := $(KIT_DIR)/mc/kit_mismatch_runs.tsv
KIT_NOISE := $(KIT_DIR)/noise/kit_noise.tsv
KIT_MIM   := $(KIT_DIR)/mim/mim_density.tsv
KIT_LOCK  := $(KIT_DIR)/lock/gm_lock.tsv
KIT_OUT   := $(KIT_DIR)/kit_coeffs.tsv $(KIT_DIR)/kit_coeffs.md
KIT_CASE  := tests/cases/budget_kit.tsv
.PHONY: budget-kit-case test-budget_kit

budget-kit: $(KIT_OUT)

# the cell's lock rail at tt/27 C/1.80 V, found in this part's own folder (the corner benches' rail search)
$(KIT_LOCK): cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice benches/sky130/gm_env.inc \
             benches/sky130/gm_lock.spice tcl/corner.tcl tcl/lib/spice.tcl
	tclsh tcl/corner.tcl tt_27_1v80 $(@D) -stage lock
$(KIT_MC): benches/sky130/budget/kit_pair_mc.spice tcl/budget/kit_mismatch.tcl tcl/lib/spice.tcl | $(KIT_LOCK)
	tclsh tcl/budget/kit_mismatch.tcl $(KIT_DIR)/mc -nrun 200 -j 2
$(KIT_NOISE): benches/sky130/budget/kit_op.spice benches/sky130/budget/kit_noise.spice tcl/budget/kit_noise.tcl \
              tcl/lib/spice.tcl cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice benches/sky130/gm_env.inc \
              $(KIT_LOCK) | $(KIT_MC)
	tclsh tcl/budget/kit_noise.tcl $(KIT_DIR)/noise $(KIT_LOCK) -corner tt_27_1v80 -j 2
$(KIT_MIM): benches/sky130/mim_density.spice tcl/run_deck.tcl tcl/lib/spice.tcl | $(KIT_NOISE)
	@mkdir -p $(@D)
	tclsh tcl/run_deck.tcl $< $(@D) > /dev/null
	@test -s $@ || { echo "ERROR: $< wrote no $@"; exit 1; }
# both outputs from one run (grouped target)
$(KIT_OUT) &: $(KIT_MC) $(KIT_NOISE) $(KIT_MIM) analysis/budget_kit.py analysis/elliptic.py $(VENV)/.stamp
	$(PY) analysis/budget_kit.py $(KIT_MC) $(KIT_NOISE) $(KIT_MIM) $(KIT_OUT) > /dev/null

budget-kit-case: $(KIT_MC) analysis/budget_kit.py $(VENV)/.stamp
	$(PY) analysis/budget_kit.py --case $(KIT_MC) $(KIT_CASE)

# CI (SHORT=1): the committed case (fit recomputed, Pelgrom across sizes, sources current, planted
# faults seen failing) and a live short run of one size per device type that must repeat the case's
# figures of its first draws exactly (tests/budget/test_kit.py runs it through the driver, two
# ngspice at a time). Without SHORT, after make budget-kit: also the full table against the case.
TEST_GROUPS += budget_kit
ifeq ($(SHORT),1)
test-budget_kit: $(VENV)/.stamp
	$(call run_test,budget_kit,$(PY) tests/budget/test_kit.py $(KIT_CASE) $(BUDGET)/kit_live)
else
test-budget_kit: $(KIT_OUT) $(VENV)/.stamp
	$(call run_test,budget_kit,$(PY) tests/budget/test_kit.py $(KIT_CASE) $(BUDGET)/kit_live $(KIT_DIR)/kit_coeffs.tsv)
endif

# ---- noise against architecture (the ladder's formula, checked on the transistor ladder) ------
# (section: noise)
# The ladder's input-referred noise as v^2 = xi^2/N (A/G + B/G^2) (analysis/budget_noise.py: A, B
# from the ideal gm-C ladder, noise_uvrms(xi, G, N) for the other parts), checked at tt_27_1v80 on
# the transistor ladder: the block (G = 1) and its input stage with G gm_units (written by
# tcl/budget/ladder_gain_cells.tcl, -fault input_gm=...), power-up then the lpf3_noise bench with a
# device summary (tcl/budget/ladder_noise.tcl); the unit's xi from the gm benches at tt in its own
# folder (tcl/corner.tcl). G = 1 and 4 are held within 10 % (tests/budget/test_noise.py), 2 and 8
# reported. budget-noise ends by checking the committed CI case against these runs;
# budget-noise-case rewrites it (tests/cases/budget_noise.tsv, its sources' sha256 in the header).
BN_DIR       := $(BUDGET)/noise
BN_CORNER    := tt_27_1v80
BN_GAINS     := 1 2 4 8
BN_CASE      := tests/cases/budget_noise.tsv
BN_UNIT      := $(BN_DIR)/unit/$(BN_CORNER)/gm_noise.tsv
BN_LADDER    = $(BN_DIR)/g$(1)_$(BN_CORNER)/ladder_noise.tsv
BN_RUNS      := $(BN_UNIT) $(foreach g,$(BN_GAINS),$(call BN_LADDER,$(g)))
BN_LADDER_DEPS := $(wildcard cells/sky130/*.spice) benches/sky130/lpf3_noise.spice benches/sky130/lpf3_startup.spice \
                  benches/sky130/lpf3_cells.inc benches/behav/dut_lpf3_transistor.inc tcl/budget/ladder_noise.tcl \
                  tcl/lib/lpf3.tcl tcl/lib/spice.tcl
BN_UNIT_DEPS := cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice benches/sky130/gm_env.inc \
                $(filter-out benches/sky130/gm_mc.spice,$(wildcard benches/sky130/gm_*.spice)) tcl/corner.tcl tcl/lib/spice.tcl
.PHONY: budget-noise-case test-budget_noise
.PRECIOUS: $(BN_DIR)/cells_g%/input_gm.spice

$(BN_DIR)/cells_g%/input_gm.spice: tcl/budget/ladder_gain_cells.tcl tcl/lib/netedit.tcl cells/sky130/input_gm.spice \
                                   cells/sky130/rail_pass.spice
	@tclsh tcl/budget/ladder_gain_cells.tcl $* $(@D) > /dev/null
$(BN_DIR)/g%_$(BN_CORNER)/ladder_noise.tsv: $(BN_DIR)/cells_g%/input_gm.spice $(BN_LADDER_DEPS)
	@mkdir -p $(@D) && tclsh tcl/budget/ladder_noise.tcl $(BN_CORNER) $(@D) $$(cat $(BN_DIR)/cells_g$*/corner_args) > $(@D).log \
	  || { cat $(@D).log; exit 1; }
# the unit: every gm bench at its own lock rail (gm_untuned at the same rail), gm_noise among them
$(BN_UNIT): $(BN_UNIT_DEPS)
	@mkdir -p $(@D) && tclsh tcl/corner.tcl $(BN_CORNER) $(@D) -stage all -fixedrail $(@D)/gm_lock.tsv > $(@D).log \
	  || { cat $(@D).log; exit 1; }
$(BN_DIR)/noise_fit.tsv $(BN_DIR)/noise_fit.md &: $(BN_RUNS) analysis/budget_noise.py analysis/elliptic.py \
                                                  analysis/lossy_ladder.py analysis/common.py $(VENV)/.stamp
	@$(PY) analysis/budget_noise.py $(BN_DIR) $(BN_DIR)/noise_fit.tsv $(BN_DIR)/noise_fit.md "$(BN_GAINS)" > /dev/null

## budget-noise  the ladder's noise formula fitted and checked on the transistor ladder (build/budget/noise/noise_fit.md)
budget-noise: $(BN_DIR)/noise_fit.tsv $(BN_DIR)/noise_fit.md
	@awk -F'\t' '$$1 ~ /^(xi|A|B|(pred|meas|err)_G[0-9]+)$$/' $(BN_DIR)/noise_fit.tsv
	@tclsh tcl/budget/noise_case.tcl $(BN_DIR) -check
## budget-noise-case  rewrite tests/cases/budget_noise.tsv from the runs of budget-noise
budget-noise-case: $(BN_UNIT) $(call BN_LADDER,1) $(call BN_LADDER,4)
	tclsh tcl/budget/noise_case.tcl $(BN_DIR)

# CI (SHORT=1): one live transistor ladder, G = 4 (power-up + noise, about 25 s), held against the
# committed case; the formula on the case. After make budget-noise a plain make test-budget_noise
# holds every run of the case (the unit, G = 1, G = 4) and checks the formula on them as well.
TEST_GROUPS += budget_noise
ifeq ($(SHORT),1)
BN_TEST_RUNS := g4
BN_TEST_DEPS := $(call BN_LADDER,4)
else
BN_TEST_RUNS := unit g1 g4
BN_TEST_DEPS := $(BN_UNIT) $(call BN_LADDER,1) $(call BN_LADDER,4)
endif
test-budget_noise: $(BN_TEST_DEPS) $(BN_CASE) tests/budget/test_noise.py analysis/budget_noise.py tcl/budget/ladder_gain_cells.tcl \
                   tests/lib/study_case.py $(VENV)/.stamp
	$(call run_test,budget_noise,$(PY) tests/budget/test_noise.py $(BN_CASE) $(BN_DIR) "$(BN_TEST_RUNS)")

# ---- wiring and area of the dense floorplan ----------------------------------------------------
# (section: floorplan)
#   make budget-floorplan       build/budget/floorplan/: the wiring model (wiring_model.tsv, from test
#                               structures drawn with the layout's own primitives and extracted by
#                               Magic) held node by node against the C-only extraction of the drawn
#                               gm_unit (wiring_check.md; the drawing's geometry from the layout
#                               scripts themselves, tcl/budget/wiring_geom.tcl), the floorplan sketch
#                               of cells/sky130/gm_unit.spice (gm_unit_floorplan.md, gm_unit_wiring.tsv,
#                               gm_unit_wiring_mim.tsv) and the block's area model for G = 1, N = 1
#                               (area.md, area.tsv); it ends by checking the committed CI case
#   make budget-floorplan-case  rewrite tests/cases/budget_wiring.tsv (coefficients, extracted pair
#                               capacitances, the drawing's geometry, the drawn GDS box; its sources'
#                               sha256 in the header)
# Another unit netlist (a chosen point): $(call budget_floorplan_rule,NETLIST,OUTDIR) adds the rule
# for OUTDIR/<cell>_floorplan.tsv, or by hand: $(PY) analysis/budget_floorplan.py NETLIST OUTDIR --model
# build/budget/floorplan/wiring_model.tsv; the block's area for it: $(PY) analysis/budget_area.py
# CELLS_DIR OUTDIR/<cell>_floorplan.tsv $(BUILD)/sky130/tt/mim_density.tsv
# build/budget/floorplan/kit_boxes.tsv OUTDIR G N. Magic runs one step a process (cheap, one at a time).
BF_DIR     := $(BUDGET)/floorplan
BF_GEOM    := $(BF_DIR)/geom
BF_STRUCTS := $(BF_DIR)/structs
BF_MODEL   := $(BF_DIR)/wiring_model.tsv
BF_CASE    := tests/cases/budget_wiring.tsv
BF_PEXC    := $(BUILD)/signoff/sky130/gm_unit/gm_unit_pexc.spice
BF_BBOX    := $(BUILD)/layout/sky130/gm_unit/gm_unit.gds.bbox
BF_MIM     := $(BUILD)/sky130/tt/mim_density.tsv
BF_LAYOUT  := layout/sky130/gm_half.tcl layout/sky130/gm_unit.tcl layout/sky130/draw.tcl $(wildcard layout/sky130/lib/*.tcl) \
              signoff/sky130/lib/devcount.tcl
BF_SO      := signoff/sky130/flatten.tcl signoff/sky130/pex.tcl signoff/sky130/lib/common.tcl
BF_STRUCT_SRC := tcl/budget/wiring_structs.tcl tcl/budget/wiring_structs_draw.tcl layout/sky130/lib/paint.tcl \
                 layout/sky130/lib/rows.tcl signoff/sky130/lib/common.tcl
# what the committed case comes from (a change to any of them makes it stale)
BF_CASE_SRC := cells/sky130/gm_unit.spice $(BF_LAYOUT) $(BF_SO) tcl/budget/wiring_geom.tcl \
               tcl/budget/wiring_structs.tcl tcl/budget/wiring_structs_draw.tcl analysis/budget_wiring.py
BF_PYDEPS  := analysis/budget_floorplan.py analysis/budget_wiring.py analysis/elliptic.py analysis/common.py $(VENV)/.stamp
.PHONY: budget-floorplan-case test-budget_floorplan

## budget-floorplan  wiring model against the extraction, dense floorplan of gm_unit, block area (build/budget/floorplan/)
budget-floorplan: $(BF_DIR)/wiring_check.md $(BF_DIR)/gm_unit_floorplan.tsv $(BF_DIR)/area.md $(BF_BBOX)
	@sed -n '/^| node/,/^$$/p' $(BF_DIR)/wiring_check.md
	@sed -n '/^| variant/,/^$$/p' $(BF_DIR)/area.md
	@$(PY) analysis/budget_wiring.py case $(BF_MODEL) $(BF_GEOM) $(BF_PEXC) $(BF_BBOX) $(BF_DIR)/budget_wiring_case.tsv \
	  $(BF_CASE_SRC) > /dev/null
	@cmp -s $(BF_DIR)/budget_wiring_case.tsv $(BF_CASE) || { echo "ERROR: $(BF_CASE) differs from this run (make budget-floorplan-case)"; exit 1; }
	@echo "budget-floorplan: $(BF_CASE) equals this run"

## budget-floorplan-case  rewrite tests/cases/budget_wiring.tsv from the runs of budget-floorplan
budget-floorplan-case: $(BF_MODEL) $(BF_GEOM)/gm_unit.geom.tsv $(BF_PEXC) $(BF_BBOX) analysis/budget_wiring.py $(VENV)/.stamp
	$(PY) analysis/budget_wiring.py case $(BF_MODEL) $(BF_GEOM) $(BF_PEXC) $(BF_BBOX) $(BF_CASE) $(BF_CASE_SRC)

# test structures (one Magic to draw, one to extract), the coefficients fitted on them
$(BF_STRUCTS)/caps.tsv: $(BF_STRUCT_SRC)
	@tclsh tcl/budget/wiring_structs.tcl $(@D)
$(BF_MODEL): $(BF_STRUCTS)/caps.tsv analysis/budget_wiring.py $(VENV)/.stamp
	@$(PY) analysis/budget_wiring.py fit $(BF_STRUCTS) $@
# the drawing's geometry: the layout scripts run unchanged with their placement recorded
# (the part's Magic steps run one after another: order-only links, whatever make's -j)
$(BF_GEOM)/gm_unit.geom.tsv: tcl/budget/wiring_geom.tcl $(BF_LAYOUT) cells/sky130/gm_unit.spice | $(BF_STRUCTS)/caps.tsv
	@rm -rf $(@D)
	@tclsh layout/sky130/draw.tcl tcl/budget/wiring_geom.tcl $(@D) -cell gm_half > /dev/null
	@tclsh layout/sky130/draw.tcl tcl/budget/wiring_geom.tcl $(@D) -cell gm_unit -in $(@D) > /dev/null
	@test -s $(@D)/gm_half.geom.tsv && test -s $@
$(BF_DIR)/wiring_check.md: $(BF_MODEL) $(BF_GEOM)/gm_unit.geom.tsv $(BF_PEXC) analysis/budget_wiring.py
	@$(PY) analysis/budget_wiring.py check $(BF_MODEL) $(BF_GEOM) $(BF_PEXC) $(BF_DIR) > $(BF_DIR)/wiring_check.txt \
	  || { cat $(BF_DIR)/wiring_check.txt; rm -f $@; exit 1; }
$(BF_DIR)/kit_boxes.tsv: tcl/budget/kit_boxes.tcl signoff/sky130/lib/common.tcl | $(BF_GEOM)/gm_unit.geom.tsv
	@tclsh tcl/budget/kit_boxes.tcl $(@D) > /dev/null

# the floorplan sketch of a gm_unit-like netlist into OUTDIR (its .tsv, .md and the two wiring tables)
define budget_floorplan_rule
$(2)/$(basename $(notdir $(1)))_floorplan.tsv: $(1) $(BF_MODEL) $(BF_PYDEPS)
	@mkdir -p $(2)
	@$(PY) analysis/budget_floorplan.py $(1) $(2) --model $(BF_MODEL)
endef
$(eval $(call budget_floorplan_rule,cells/sky130/gm_unit.spice,$(BF_DIR)))

# the block's area for G = 1, N = 1 (the block as it is)
$(BF_DIR)/area.md: $(BF_DIR)/gm_unit_floorplan.tsv $(BF_MIM) $(BF_DIR)/kit_boxes.tsv analysis/budget_area.py $(BF_PYDEPS) \
                   $(wildcard cells/sky130/*.spice)
	@$(PY) analysis/budget_area.py cells/sky130 $< $(BF_MIM) $(BF_DIR)/kit_boxes.tsv $(BF_DIR) 1 1 > /dev/null

# CI: the model on the committed case (no Magic, no extraction): every held node within its
# tolerance, a coefficient planted x2 seen to fail, today's drawn area from today's style and the
# dense sketch smaller, a gm_unit-like variant sketched, the case not stale. After make
# budget-floorplan a plain make test-budget_floorplan also holds this run's own check and tables.
TEST_GROUPS += budget_floorplan
ifeq ($(SHORT),1)
BF_TEST_ARGS :=
BF_TEST_DEPS :=
else
BF_TEST_ARGS := $(BF_DIR)
BF_TEST_DEPS := $(BF_DIR)/wiring_check.md $(BF_DIR)/gm_unit_floorplan.tsv $(BF_DIR)/area.md
endif
test-budget_floorplan: $(BF_TEST_DEPS) $(BF_CASE) tests/budget/test_floorplan.py $(BF_PYDEPS) analysis/budget_area.py \
                       tests/lib/study_case.py
	$(call run_test,budget_floorplan,$(PY) tests/budget/test_floorplan.py $(BF_CASE) $(BUDGET)/floorplan_test $(BF_TEST_ARGS))

# ---- ladder mismatch sensitivities and the yield budget ----------------------------------------
# (section: mismatch)
# The ideal ladder of analysis/elliptic.py (its design(), not elliptic.tsv: no bench needed):
# sensitivities of fc, ripple, rej_2fc to every gm and C, a fixed-seed Monte Carlo and the 99 %
# budget (s_u, s_c, s_cap), limits read from spec/sky130.tsv. Full form 4000 draws on a 0.05 MHz
# grid (a few minutes); make test (SHORT=1) builds and checks the -short form (1000 draws, 0.2 MHz).
MISMATCH_DIR   := $(BUDGET)/mismatch
MISMATCH_TSV   := $(MISMATCH_DIR)/mismatch.tsv
MISMATCH_SHORT := $(MISMATCH_DIR)/short
MISMATCH_DEPS  := analysis/budget_mismatch.py analysis/elliptic.py analysis/lossy_ladder.py \
                  analysis/common.py spec/sky130.tsv $(VENV)/.stamp

budget-mismatch: $(MISMATCH_TSV)

$(MISMATCH_TSV) $(MISMATCH_DIR)/mismatch.md &: $(MISMATCH_DEPS)
	@mkdir -p $(MISMATCH_DIR)
	$(PY) analysis/budget_mismatch.py $(MISMATCH_DIR)
$(MISMATCH_SHORT)/mismatch.tsv $(MISMATCH_SHORT)/mismatch.md &: $(MISMATCH_DEPS)
	@mkdir -p $(MISMATCH_SHORT)
	$(PY) analysis/budget_mismatch.py -short $(MISMATCH_SHORT)

TEST_GROUPS += budget_mismatch
ifeq ($(SHORT),1)
test-budget_mismatch: $(MISMATCH_SHORT)/mismatch.tsv tests/budget/test_mismatch.py
	$(call run_test,budget_mismatch,$(PY) tests/budget/test_mismatch.py $(MISMATCH_SHORT)/mismatch.tsv \
	  $(MISMATCH_SHORT)/test)
else
test-budget_mismatch: $(MISMATCH_TSV) tests/budget/test_mismatch.py
	$(call run_test,budget_mismatch,$(PY) tests/budget/test_mismatch.py $(MISMATCH_TSV) $(MISMATCH_DIR)/test)
endif

# ---- the unit's gm spread under mismatch, device by device ----------------------------------
# The committed gm_unit at its tt lock rail (the kit part's own rail search): the sensitivity of its
# differential gm (and offset) to each instance's threshold (tcl/budget/unit_mismatch.tcl: a 0 V
# source in series with every gate of a bench copy), the predicted sigma from the kit's Avt
# (analysis/budget_unit_mc.py: sigma_Vt = Avt/sqrt(2 W L m) a device) against the 30-draw Monte
# Carlo of tcl/gm_mc.tcl, and what it takes to reach 1 %: build/budget/unit_mc/cell/unit_mc_budget.md.
# make test: the same short chain (about a minute) with the Avt of the kit's committed case.
UMC_DIR   := $(BUDGET)/unit_mc$(if $(filter 1,$(SHORT)),_short,)
UMC_CELLS := cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice benches/sky130/gm_env.inc
UMC_KIT   := $(if $(filter 1,$(SHORT)),$(BUDGET)/kit_case/kit_coeffs.tsv,$(KIT_DIR)/kit_coeffs.tsv)
# (the kit's committed case holds the fitted coefficients as name<TAB>value<TAB>unit rows)
$(BUDGET)/kit_case/kit_coeffs.tsv: $(KIT_CASE)
	@mkdir -p $(@D) && awk -F'\t' 'BEGIN{print "name\tvalue\tunit"} /^(avt|abeta|gamma|fcorner|mim)_/{print $$1"\t"$$2"\t"$$3}' $< > $@
UMC_DRV   := tcl/budget/unit_mismatch.tcl benches/sky130/budget/unit_vt_sens.spice benches/sky130/budget/unit_mc_draws.spice \
             tcl/lib/spice.tcl
.PHONY: budget-unit-mc test-budget_unit_mc
$(UMC_DIR)/lock/gm_lock.tsv: $(UMC_CELLS) benches/sky130/gm_lock.spice tcl/corner.tcl tcl/lib/spice.tcl
	@mkdir -p $(@D) && tclsh tcl/corner.tcl tt_27_1v80 $(@D) -stage lock > $(@D).log || { cat $(@D).log; exit 1; }
$(UMC_DIR)/cell/unit_vt_sens.txt: $(UMC_DIR)/lock/gm_lock.tsv $(UMC_CELLS) $(UMC_DRV)
	@mkdir -p $(@D) && tclsh tcl/budget/unit_mismatch.tcl $(@D) $< $(UMC_CELLS) > $(@D).log || { cat $(@D).log; exit 1; }
$(UMC_DIR)/cell/mc/gm_mc_summary.tsv: $(UMC_DIR)/lock/gm_lock.tsv $(UMC_CELLS) benches/sky130/gm_mc.spice tcl/gm_mc.tcl \
                                      | $(UMC_DIR)/cell/unit_vt_sens.txt
	@mkdir -p $(@D) && tclsh tcl/gm_mc.tcl $(@D) $< -runs 30 > $(@D).log || { cat $(@D).log; exit 1; }
$(UMC_DIR)/cell/unit_mc_budget.md: $(UMC_DIR)/cell/unit_vt_sens.txt $(UMC_DIR)/cell/mc/gm_mc_summary.tsv $(UMC_KIT) \
                                   analysis/budget_unit_mc.py $(VENV)/.stamp
	@$(PY) analysis/budget_unit_mc.py $(UMC_DIR)/cell $(UMC_KIT) $(UMC_DIR)/cell/mc > /dev/null

## budget-unit-mc  the unit's gm sigma under mismatch split by device (build/budget/unit_mc/cell/unit_mc_budget.md)
budget-unit-mc: $(UMC_DIR)/cell/unit_mc_budget.md
budget: budget-unit-mc

TEST_GROUPS += budget_unit_mc
test-budget_unit_mc: $(UMC_DIR)/cell/unit_mc_budget.md tests/budget/test_unit_mc.py
	$(call run_test,budget_unit_mc,$(PY) tests/budget/test_unit_mc.py $(UMC_KIT) $(UMC_DIR)/cell $(UMC_DIR)/cell/mc)

# ---- the chosen unit point, at transistor level ------------------------------------------------
# (section: point)
# The point of analysis/budget_point.tsv (G, N, the unit's tcl/budget/unit_cells.tcl arguments,
# the corners): its cells written by command into build/budget/point/cells (never into cells/),
# the planned floorplan's wiring (analysis/budget_floorplan.py) added in a bench copy with the
# layout's junctions, every unit bench at the corners of the point file (tcl/budget/unit_corner.tcl:
# each at the unit's own lock rail; gm -3 dB bare, with junctions, with junctions and wiring; the CM
# error with the node's cm_fb), the lock rail and current outside the temperature range in force
# for the point and for today's gm_unit, 30 Monte Carlo draws of the unit (gm sigma), the
# differential signal on the sources' bias node under mismatch (today's vbp against the point's),
# the block's area for G and N; analysis/budget_point.py then predicts every row from them:
# build/budget/budget.md (reports/budget.md quotes it).
#   make budget-point   the point (all of the above)
BP_FILE    := analysis/budget_point.tsv
# (make test, SHORT=1: the short form in its own folders, the wiring model from the committed case)
BP_DIR     := $(BUDGET)/point$(if $(filter 1,$(SHORT)),_short,)
BT_DIR     := $(BUDGET)/today
bp_key      = $(shell awk -F'\t' '$$1=="$(1)"{print $$2}' $(BP_FILE))
BP_UNIT    := $(call bp_key,unit)
BP_CORNERS := $(call bp_key,corners)
BP_OUTSIDE := $(call bp_key,outside)
BP_G       := $(call bp_key,G)
BP_N       := $(call bp_key,N)
BP_FLOOR   := $(call bp_key,floorplan)
BP_WIRE    := $(BP_DIR)/fp/wiring_point.tsv
BP_CELLSRC := cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice cells/sky130/cm_fb.spice benches/sky130/gm_env.inc \
              tcl/budget/unit_cells.tcl tcl/lib/netedit.tcl
# (budget.mk is read before sim.mk: its own list of the unit benches, not SIM_DEPS)
BP_BENCH   := $(filter-out benches/sky130/gm_mc.spice,$(wildcard benches/sky130/gm_*.spice)) tcl/corner.tcl tcl/budget/unit_corner.tcl tcl/budget/unit_noise_split.tcl \
              benches/sky130/budget/unit_op.spice benches/sky130/budget/unit_noise_split.spice \
              benches/sky130/budget/gm_cmerr_fb.spice tcl/lib/spice.tcl
BP_TYP     := tt_27_1v80
.PHONY: budget-point-case test-budget_point
.PRECIOUS: $(BP_DIR)/cells/gm_unit.spice $(BP_DIR)/%/unit.stamp $(BP_DIR)/outside/%/unit.stamp $(BT_DIR)/outside/%/unit.stamp

# the cells (plain), their floorplan and wiring, the bench copies with junctions and with wiring
$(BP_DIR)/cells/gm_unit.spice: $(BP_CELLSRC) $(BP_FILE)
	@tclsh tcl/budget/unit_cells.tcl $(@D) $(BP_UNIT) > /dev/null
ifeq ($(SHORT),1)
BP_MODEL := $(BUDGET)/floorplan_case/wiring_model.tsv
$(BP_MODEL): $(BF_CASE)
	@mkdir -p $(@D) && awk -F'\t' 'BEGIN{print "name\tvalue"} $$1=="coef"{print $$2"\t"$$3}' $< > $@
else
BP_MODEL := $(BF_MODEL)
endif
$(BP_DIR)/fp/gm_unit_floorplan.tsv: $(BP_DIR)/cells/gm_unit.spice $(BP_MODEL) $(BF_PYDEPS)
	@$(PY) analysis/budget_floorplan.py $< $(@D) --model $(BP_MODEL) > /dev/null
# the floorplan's node wiring (MIM beside or above, as the point file says) and the allowance of
# the point file's wire_extra for the nodes the sketch does not list
$(BP_WIRE): $(BP_DIR)/fp/gm_unit_floorplan.tsv $(BP_FILE)
	@{ cat $(BP_DIR)/fp/gm_unit_wiring$(if $(filter above,$(BP_FLOOR)),_mim,).tsv; \
	   for x in $(call bp_key,wire_extra); do printf '%s\tgnd\t%s\tallowance (point file)\n' $${x%%:*} $${x##*:}; done; } > $@
$(BP_DIR)/cells_junc/gm_unit.spice: $(BP_CELLSRC) $(BP_FILE)
	@tclsh tcl/budget/unit_cells.tcl $(@D) $(BP_UNIT) junc 1 > /dev/null
$(BP_DIR)/cells_wired/gm_unit.spice: $(BP_CELLSRC) $(BP_WIRE)
	@tclsh tcl/budget/unit_cells.tcl $(@D) $(BP_UNIT) junc 1 wire $(BP_WIRE) > /dev/null
# the unit's tt lock first (the untuned bench of every corner sits on it), then each corner
$(BP_DIR)/$(BP_TYP)/gm_lock.tsv: $(BP_DIR)/cells/gm_unit.spice $(BP_BENCH)
	@mkdir -p $(@D) && tclsh tcl/corner.tcl $(BP_TYP) $(@D) -stage lock $(if $(filter 1,$(SHORT)),-short) -gmcell $(<D)/gm_unit.spice \
	  -cmcell $(<D)/cm_replica.spice -env $(<D)/gm_env.inc > $(@D).lock.log || { cat $(@D).lock.log; exit 1; }
$(BP_DIR)/cmfb/cm_fb.spice: cells/sky130/cm_fb.spice tcl/budget/cm_fb_cells.tcl tcl/lib/netedit.tcl $(BP_FILE)
	@tclsh tcl/budget/cm_fb_cells.tcl $(@D) $(call bp_key,cmfb) > /dev/null
$(BP_DIR)/%/unit.stamp: $(BP_DIR)/$(BP_TYP)/gm_lock.tsv $(BP_DIR)/cells_junc/gm_unit.spice $(BP_DIR)/cells_wired/gm_unit.spice \
                        $(BP_DIR)/cmfb/cm_fb.spice
	@mkdir -p $(@D) && tclsh tcl/budget/unit_corner.tcl $* $(@D) $(BP_DIR)/cells -junc $(BP_DIR)/cells_junc -wired $(BP_DIR)/cells_wired \
	  -cmfb $(BP_DIR)/cmfb/cm_fb.spice -fixedrail $(BP_DIR)/$(BP_TYP)/gm_lock.tsv $(if $(filter 1,$(SHORT)),-short) \
	  > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@touch $@
$(BP_DIR)/outside/%/unit.stamp: $(BP_DIR)/cells/gm_unit.spice $(BP_BENCH)
	@mkdir -p $(@D) && tclsh tcl/budget/unit_corner.tcl $* $(@D) $(BP_DIR)/cells -rail > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@touch $@
$(BT_DIR)/outside/%/unit.stamp: $(BT_DIR)/cells/gm_unit.spice $(BP_BENCH)
	@mkdir -p $(@D) && tclsh tcl/budget/unit_corner.tcl $* $(@D) $(BT_DIR)/cells -rail > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@touch $@
$(BT_DIR)/cells/gm_unit.spice: $(BP_CELLSRC)
	@tclsh tcl/budget/unit_cells.tcl $(@D) > /dev/null
$(BT_DIR)/$(BP_TYP)/gm_lock.tsv: $(BT_DIR)/cells/gm_unit.spice $(BP_BENCH)
	@mkdir -p $(@D) && tclsh tcl/corner.tcl $(BP_TYP) $(@D) -stage lock -gmcell $(<D)/gm_unit.spice -cmcell $(<D)/cm_replica.spice \
	  -env $(<D)/gm_env.inc > $(@D).lock.log || { cat $(@D).lock.log; exit 1; }
# the unit under mismatch: gm sigma (tcl/gm_mc.tcl), and the sources' bias node (point: the node the
# point file names; today's cell: vbp)
$(BP_DIR)/mc/gm_mc_summary.tsv: $(BP_DIR)/$(BP_TYP)/gm_lock.tsv benches/sky130/gm_mc.spice tcl/gm_mc.tcl
	@mkdir -p $(@D) && tclsh tcl/gm_mc.tcl $(@D) $< -runs 30 -gmcell $(BP_DIR)/cells/gm_unit.spice -cmcell $(BP_DIR)/cells/cm_replica.spice \
	  -env $(BP_DIR)/cells/gm_env.inc > $(@D).log || { cat $(@D).log; exit 1; }
$(BP_DIR)/vbp/vbp_mc_summary.tsv: $(BP_DIR)/$(BP_TYP)/gm_lock.tsv benches/sky130/budget/unit_vbp_mc.spice tcl/budget/unit_vbp_mc.tcl
	@mkdir -p $(@D) && tclsh tcl/budget/unit_vbp_mc.tcl $(@D) $(BP_DIR)/cells $< $(call bp_key,bias_node) -runs 30 > $(@D).log || { cat $(@D).log; exit 1; }
$(BT_DIR)/vbp/vbp_mc_summary.tsv: $(BT_DIR)/$(BP_TYP)/gm_lock.tsv benches/sky130/budget/unit_vbp_mc.spice tcl/budget/unit_vbp_mc.tcl
	@mkdir -p $(@D) && tclsh tcl/budget/unit_vbp_mc.tcl $(@D) $(BT_DIR)/cells $< xdut.vbp -runs 30 > $(@D).log || { cat $(@D).log; exit 1; }
# the block's area with the point's unit, G and N
$(BP_DIR)/area/area.tsv: $(BP_DIR)/fp/gm_unit_floorplan.tsv $(BF_MIM) $(BF_DIR)/kit_boxes.tsv analysis/budget_area.py $(BF_PYDEPS) \
                         $(wildcard cells/sky130/*.spice) $(BP_FILE)
	@mkdir -p $(@D)
	@$(PY) analysis/budget_area.py cells/sky130 $< $(BF_MIM) $(BF_DIR)/kit_boxes.tsv $(@D) $(BP_G) $(BP_N) > /dev/null

# the unit's noise against K and its diodes (analysis/budget_xi_variants.tsv), tt at each own lock
BX_FILE  := analysis/budget_xi_variants.tsv
BX_DIR   := $(BUDGET)/xi
BX_NAMES := $(shell awk -F'\t' 'NR>1 && !/^\#/ && $$1!="name"{print $$1}' $(BX_FILE))
$(BX_DIR)/%/cells/gm_unit.spice: $(BX_FILE) $(BP_CELLSRC)
	@tclsh tcl/budget/unit_cells.tcl $(@D) $$(awk -F'\t' '$$1=="$*"{print $$2}' $(BX_FILE)) > /dev/null
$(BX_DIR)/%/$(BP_TYP)/unit.stamp: $(BX_DIR)/%/cells/gm_unit.spice $(BP_BENCH)
	@mkdir -p $(@D) && tclsh tcl/budget/unit_corner.tcl $(BP_TYP) $(@D) $(<D) -fixedrail $(@D)/gm_lock.tsv \
	  > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@touch $@
.PRECIOUS: $(BX_DIR)/%/cells/gm_unit.spice $(BX_DIR)/%/$(BP_TYP)/unit.stamp

# the alternative with a static bias for the sources (the point file's alt_static), at tt: its CMRR
# against the CM-ground error and its sources' bias under mismatch
BA_DIR := $(BUDGET)/alt_static
$(BA_DIR)/cells/gm_unit.spice: $(BP_CELLSRC) | $(BP_FILE)
	@tclsh tcl/budget/unit_cells.tcl $(@D) $(call bp_key,alt_static) > /dev/null
$(BA_DIR)/cmfb/cm_fb.spice: cells/sky130/cm_fb.spice tcl/budget/cm_fb_cells.tcl tcl/lib/netedit.tcl
	@tclsh tcl/budget/cm_fb_cells.tcl $(@D) same > /dev/null
$(BA_DIR)/$(BP_TYP)/unit.stamp: $(BA_DIR)/cells/gm_unit.spice $(BA_DIR)/cmfb/cm_fb.spice $(BP_BENCH)
	@mkdir -p $(@D) && tclsh tcl/budget/unit_corner.tcl $(BP_TYP) $(@D) $(<D) -cmfb $(BA_DIR)/cmfb/cm_fb.spice \
	  -fixedrail $(@D)/gm_lock.tsv > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@touch $@
$(BA_DIR)/vbp/vbp_mc_summary.tsv: $(BA_DIR)/$(BP_TYP)/unit.stamp benches/sky130/budget/unit_vbp_mc.spice tcl/budget/unit_vbp_mc.tcl
	@mkdir -p $(@D) && tclsh tcl/budget/unit_vbp_mc.tcl $(@D) $(BA_DIR)/cells $(BA_DIR)/$(BP_TYP)/gm_lock.tsv vbs -runs 30 \
	  > $(@D).log || { cat $(@D).log; exit 1; }

BP_RUNS := $(BA_DIR)/$(BP_TYP)/unit.stamp $(BA_DIR)/vbp/vbp_mc_summary.tsv $(BX_NAMES:%=$(BX_DIR)/%/$(BP_TYP)/unit.stamp) $(BP_CORNERS:%=$(BP_DIR)/%/unit.stamp) $(BP_OUTSIDE:%=$(BP_DIR)/outside/%/unit.stamp) \
           $(BP_OUTSIDE:%=$(BT_DIR)/outside/%/unit.stamp) $(BP_DIR)/mc/gm_mc_summary.tsv \
           $(BP_DIR)/vbp/vbp_mc_summary.tsv $(BT_DIR)/vbp/vbp_mc_summary.tsv
$(BUDGET)/budget.tsv $(BUDGET)/budget.md &: $(BP_RUNS) $(BP_DIR)/area/area.tsv $(BN_DIR)/noise_fit.tsv $(KIT_DIR)/kit_coeffs.tsv \
                                          analysis/budget_point.py $(BX_FILE) $(MISMATCH_DEPS) analysis/budget_noise.py
	@$(PY) analysis/budget_point.py $(BP_FILE) $(BUDGET) $(BUDGET)/budget.tsv $(BUDGET)/budget.md > /dev/null

## budget-point  the chosen point at transistor level and every row predicted (build/budget/budget.md)
budget-point: $(BUDGET)/budget.md
	@sed -n '/^| row/,/^$$/p' $<
	@$(PY) analysis/budget_point.py --case $(BUDGET)/budget_point_case.tsv $(BUDGET) $(BP_CASE_SRC)
	@cmp -s $(BUDGET)/budget_point_case.tsv $(BP_CASE) || echo "NOTE: $(BP_CASE) differs from this run (make budget-point-case)"

# the committed CI case: every file budget_point.py reads, and what they come from
BP_CASE     := tests/cases/budget_point.tsv
BP_CASE_SRC := $(BP_FILE) $(BX_FILE) cells/sky130/gm_unit.spice cells/sky130/cm_replica.spice cells/sky130/cm_fb.spice \
               benches/sky130/gm_env.inc tcl/budget/unit_cells.tcl tcl/budget/unit_corner.tcl tcl/budget/cm_fb_cells.tcl \
               tcl/budget/unit_vbp_mc.tcl tcl/gm_mc.tcl tcl/corner.tcl benches/sky130/gm_mc.spice \
               $(sort $(wildcard benches/sky130/budget/unit_*.spice)) benches/sky130/budget/gm_cmerr_fb.spice \
               $(sort $(filter-out benches/sky130/gm_mc.spice,$(wildcard benches/sky130/gm_*.spice)))
## budget-point-case  rewrite tests/cases/budget_point.tsv from the runs of budget-point
budget-point-case: $(BUDGET)/budget.md
	$(PY) analysis/budget_point.py --case $(BP_CASE) $(BUDGET) $(BP_CASE_SRC)

# CI (SHORT=1): the case through budget_point.py (every row recomputed by the test, planted edges
# of the current and gm -3 dB rows, the noise row following the ladder's figure and G) and a live
# short run of the point's unit at tt_27_1v80 (lock, current, gm -3 dB bare and wired) against it.
# After make budget-point a plain make test-budget_point holds the full run instead.
TEST_GROUPS += budget_point
ifeq ($(SHORT),1)
BP_TEST_LIVE := $(BP_DIR)/$(BP_TYP)
else
BP_TEST_LIVE := $(BUDGET)/point/$(BP_TYP)
endif
test-budget_point: $(BP_TEST_LIVE)/unit.stamp $(BP_CASE) tests/budget/test_point.py analysis/budget_point.py $(MISMATCH_DEPS) \
                   analysis/budget_noise.py tests/lib/study_case.py
	$(call run_test,budget_point,$(PY) tests/budget/test_point.py $(BP_CASE) $(BUDGET)/point_test $(BP_TEST_LIVE))
