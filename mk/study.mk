# Design studies (issue 5): trade studies that a designer reruns before changing a cell. Not part
# of the main job or of the tests; the cells stay as they are.
#   make study-lock       lock accuracy of the tuning loop under mismatch: variants of the test
#                         voltage and the replica count, a faster cm_fb, and diagnosis copies that hold
#                         nodes still in AC (tcl/study_lock_cells.tcl), the 30-draw
#                         Monte Carlo of make lpf3 and the power-up at the CI corners:
#                         build/study/lock/study_lock.md
#   make study-half-nmos  the half-width input NMOS fault planted in each unit and integrator, at
#                         the CI corners: which row sees it (build/study/half_nmos/study_half_nmos.md)
STUDY_LOCK  := $(BUILD)/study/lock
STUDY_HN    := $(BUILD)/study/half_nmos
LOCK_VARS   := k1m1 k3m1 k3m2 k3m4 k1m1f
# diagnosis variants (nodes held still in AC): Monte Carlo only
LOCK_DIAG   := k1m1v k1m1r k1m1c
HN_PLACES   := i1_A i1_B i1_AB iL_A iL_B iL_AB i3_A i3_B i3_AB
.PHONY: study-lock study-half-nmos
# the cell copies are inputs of many runs, not intermediates: make must not delete them
.PRECIOUS: $(STUDY_LOCK)/%/cells/.stamp $(STUDY_HN)/cells/.stamp

$(STUDY_LOCK)/%/cells/.stamp: tcl/study_lock_cells.tcl tcl/lib/netedit.tcl $(LPF3_DEPS)
	@tclsh tcl/study_lock_cells.tcl $* $(@D) && touch $@
# the Monte Carlo: 8 processes, the seeds and split of make lpf3 (k1m1 repeats its draws)
$(STUDY_LOCK)/%/lpf3_mc_summary.tsv: $(STUDY_LOCK)/%/cells/.stamp tcl/lpf3_mc.tcl
	@tclsh tcl/lpf3_mc.tcl $(@D) -runs 30 -jobs 8 $$(cat $(@D)/cells/mc_args) > $(@D)/lpf3_mc.log
# the power-up at a corner: stem VARIANT/CORNER
$(STUDY_LOCK)/%/lpf3.tsv: $(STUDY_LOCK)/$$(*D)/cells/.stamp
	@mkdir -p $(@D) && tclsh tcl/lpf3_corner.tcl $(*F) $(@D) -short -quick $$(cat $(STUDY_LOCK)/$(*D)/cells/corner_args) > $(@D).log
$(STUDY_LOCK)/study_lock.md: $(LOCK_VARS:%=$(STUDY_LOCK)/%/lpf3_mc_summary.tsv) $(LOCK_DIAG:%=$(STUDY_LOCK)/%/lpf3_mc_summary.tsv) \
        $(foreach v,$(LOCK_VARS),$(SIM_CI:%=$(STUDY_LOCK)/$(v)/%/lpf3.tsv)) tcl/study_lock_report.tcl
	@tclsh tcl/study_lock_report.tcl $(STUDY_LOCK) "$(LOCK_VARS) $(LOCK_DIAG)" "$(SIM_CI)" "$(LOCK_VARS)" > /dev/null

$(STUDY_HN)/cells/.stamp: tcl/study_half_nmos_cells.tcl tcl/lib/netedit.tcl $(LPF3_DEPS)
	@tclsh tcl/study_half_nmos_cells.tcl $(@D) && touch $@
$(STUDY_HN)/%/lpf3.tsv: $(STUDY_HN)/cells/.stamp
	@mkdir -p $(@D) && tclsh tcl/lpf3_corner.tcl $(*F) $(@D) -short -quick -fault lpf3_elliptic=$(STUDY_HN)/cells/$(*D).spice > $(@D).log
$(STUDY_HN)/study_half_nmos.md: $(foreach p,$(HN_PLACES),$(SIM_CI:%=$(STUDY_HN)/$(p)/%/lpf3.tsv)) tcl/study_half_nmos_report.tcl
	@tclsh tcl/study_half_nmos_report.tcl $(STUDY_HN) "$(HN_PLACES)" "$(SIM_CI)" > /dev/null

## study-lock  design study: tuning-loop lock accuracy under mismatch (build/study/lock/study_lock.md)
study-lock: $(STUDY_LOCK)/study_lock.md
	@cat $<
## study-half-nmos design study: the half-width NMOS fault in every unit (build/study/half_nmos/study_half_nmos.md)
study-half-nmos: $(STUDY_HN)/study_half_nmos.md
	@cat $<
