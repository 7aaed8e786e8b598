# curvewatch build graph: one pad at one corner is the unit of work.

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNERS := typ slow fast
BUILD := build

# Jobs run side by side on every core, unless the command line gives its own -j.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif

# Commands are shown with V=1. Each finished pad-corner prints one line of its figures.
Q := $(if $(filter 1,$(V)),,@)

-include $(BUILD)/config.mk
ALL_PADS := $(foreach kit,$(KITS),$(PADS_$(kit)))

# SAMPLE=NAME builds only the pads and corners that config/kits.toml samples under NAME, and a
# kit with no such sample runs whole. Empty SAMPLE is the whole run. Only the command line sets
# it, because a SAMPLE left in the environment must not shrink a release run. The check waits
# until config.mk has been read.
SAMPLE :=
ifneq ($(KITS),)
ifneq ($(strip $(SAMPLE)),)
ifneq ($(words $(SAMPLE))$(filter-out $(SAMPLES),$(SAMPLE)),1)
$(error unknown sample '$(SAMPLE)' (config/kits.toml defines: $(SAMPLES)))
endif
endif
endif
corners_of = $(or $(SAMPLE_CORNERS_$(1)_$(SAMPLE)),$(CORNERS))
pads_of = $(or $(SAMPLE_PADS_$(1)_$(SAMPLE)),$(PADS_$(1)))
sample_of = $(if $(SAMPLE_CORNERS_$(1)_$(SAMPLE)),$(SAMPLE))
# the correlation cases a run takes of a pad: the sample's list (config/loads.toml), or every case
cases_of = $(or $(SAMPLE_CASES_$(1)_$(SAMPLE)),$(CASE_NAMES_$(1)))
SAMPLE_OPTION := $(if $(strip $(SAMPLE)),--sample $(strip $(SAMPLE)))

EXTRACT := $(PYTHON) -m curvewatch.extract
STEP_SCALE ?= 1
STEP_SCALE_OPTION := $(if $(filter-out 1,$(STEP_SCALE)),--step-scale $(STEP_SCALE))
# ONE_PER_RUN=1 runs every analysis in an ngspice process of its own, for the batching comparison
ONE_PER_RUN_OPTION := $(if $(filter 1,$(ONE_PER_RUN)),--one-per-run)
CONFIG := config/kits.toml config/pads.toml config/loads.toml
# Each list holds every module that its step imports, which tests/test_imports.py checks.
JOB_CODE := $(addprefix curvewatch/,config.py job.py netlist.py shared.py spice.py tables.py) $(CONFIG)
RUN_CODE := $(JOB_CODE) $(addprefix curvewatch/,network.py extract.py)
IBIS_CODE := $(addprefix curvewatch/,config.py shared.py tables.py ibis.py) config/loads.toml
PLAYBACK_CODE := $(IBIS_CODE) $(addprefix curvewatch/,spice.py playback.py twin.py) $(wildcard curvewatch/decks/twin*.sp)
REFERENCE_CODE := $(JOB_CODE) $(addprefix curvewatch/,correlate.py indexes.py reference.py decks/reference.sp)
# A pad's steps take its own kit's table of config/kits.toml in place of the whole file.
kit_code = $(filter-out config/kits.toml,$(1)) $(BUILD)/settings/$(2).json
CORRELATION_CODE := $(PLAYBACK_CODE) $(REFERENCE_CODE) curvewatch/correlation.py
MERGE_CODE := $(CORRELATION_CODE) $(addprefix curvewatch/,pending.py merge.py)
REPORT_CODE := $(CORRELATION_CODE) curvewatch/report.py

.PHONY: all venv netlists ibis candidates models playback references correlation report test unit pending-check signoff \
	release-check bench corr-check tdr-cal setting-check step-study transient-study dc-study race clean FORCE
.DELETE_ON_ERROR:

all: ibis report

# environment

$(BUILD)/config.mk: config/kits.toml config/pads.toml config/loads.toml curvewatch/config.py
	@mkdir -p $(BUILD)
	$(PYTHON_SYSTEM) -m curvewatch.config make > $@.$$$$.tmp && mv $@.$$$$.tmp $@

# a kit's own settings, rewritten only when they change
$(BUILD)/settings/%.json: FORCE
	$(Q)$(PYTHON_SYSTEM) -m curvewatch.config settings $* $@

venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# prepared netlists, rewritten only when their text changes

netlists: $(VENV)/stamp FORCE
	$(Q)$(PYTHON) -m curvewatch.netlist --out $(BUILD)/netlists $(ALL_PADS)

# high-impedance results that several pads share, one folder a corner
#   Each result is a job of its own, which holds that result's lock and rebuilds it only
#   when its key moved, so it runs on every call and touches its file only when it builds
#   it. The driving sweeps start on the high-impedance sweep's points, so they follow it.

define shared_result
$(BUILD)/$(1)/$(2)/$(3)/$(4): $(if $(NETLIST),,netlists) $(if $(filter drive.json,$(4)),$(BUILD)/$(1)/$(2)/$(3)/iv.json) FORCE
	$(Q)$(EXTRACT) shared --kit $(1) --group $(2) --corner $(3) --result $(4) --out $(BUILD)/$(1)/$(2)/$(3) \
		--netlist $(or $(NETLIST),$(BUILD)/netlists/$(SHARED_CELL_$(2)).spice) \
		$(if $(HEADER),--header $(HEADER)) $(STEP_SCALE_OPTION) $(ONE_PER_RUN_OPTION)
endef

define shared_corner
$(foreach result,iv.json drive.json tdr.json ac.json,$(eval $(call shared_result,$(1),$(2),$(3),$(result))))
endef

$(foreach kit,$(KITS),$(foreach group,$(SHARED_$(kit)),$(foreach corner,$(call corners_of,$(kit)),\
	$(eval $(call shared_corner,$(kit),$(group),$(corner))))))

# one pad at one corner
#   NETLIST and HEADER may point elsewhere, as the sign-off benches do. NETLIST is the bench
#   pad's own, so a receiver pad built for another pad's bench takes the prepared netlist.

pad_netlist = $(if $(and $(NETLIST),$(filter $(1),$(PAD))),$(NETLIST),$(BUILD)/netlists/$(CELL_$(1)).spice)

define pad_corner
$(eval PAD_KIT := $(KIT_$(1)))
$(eval PAD_DIR := $(BUILD)/$(KIT_$(1))/$(1)/$(2))
$(eval PAD_SHARED_DIR := $(if $(SHARED_$(1)),$(BUILD)/$(KIT_$(1))/$(SHARED_$(1))/$(2)))
$(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice &: $(if $(NETLIST),,netlists) FORCE
	$(Q)$(EXTRACT) stage --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) \
		--netlist $(call pad_netlist,$(1)) $(if $(HEADER),--header $(HEADER))

$(PAD_DIR)/iv.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(call kit_code,$(RUN_CODE),$(PAD_KIT)) curvewatch/decks/iv.sp $(if $(PAD_SHARED_DIR),$(PAD_SHARED_DIR)/iv.json $(PAD_SHARED_DIR)/drive.json)
	$(Q)$(EXTRACT) iv --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION) $(ONE_PER_RUN_OPTION)

$(PAD_DIR)/vt.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(call kit_code,$(RUN_CODE),$(PAD_KIT)) curvewatch/decks/vt.sp
	$(Q)$(EXTRACT) vt --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION) $(ONE_PER_RUN_OPTION)

$(PAD_DIR)/tdr.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(call kit_code,$(RUN_CODE),$(PAD_KIT)) curvewatch/decks/tdr.sp
	$(Q)$(EXTRACT) tdr --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION)

$(PAD_DIR)/ac.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(call kit_code,$(RUN_CODE),$(PAD_KIT)) curvewatch/decks/ac.sp
	$(Q)$(EXTRACT) ac --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR)

$(PAD_DIR)/model.json: $(PAD_DIR)/iv.json $(addprefix $(or $(PAD_SHARED_DIR),$(PAD_DIR))/,tdr.json ac.json) $(if $(filter Input,$(TYPE_$(1))),,$(PAD_DIR)/vt.json) $(call kit_code,$(RUN_CODE),$(PAD_KIT))
	$(Q)$(EXTRACT) model --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION)

$(PAD_DIR)/candidate.ibs: $(PAD_DIR)/model.json $(IBIS_CODE)
	$(Q)$(PYTHON) -m curvewatch.ibis $$< $$@
$(call pad_tail,$(1),$(2))
endef

# An Input pad is another pad's receiver in the correlation, so benches of several pads can
# ask for its candidate side by side. Its whole build runs in one locked step, which touches
# a file only when it builds it.

define receiver_corner
$(eval PAD_KIT := $(KIT_$(1)))
$(eval PAD_DIR := $(BUILD)/$(KIT_$(1))/$(1)/$(2))
$(addprefix $(PAD_DIR)/,netlist.spice header.spice iv.json tdr.json ac.json model.json candidate.ibs) &: $(if $(NETLIST),,netlists) FORCE
	$(Q)$(PYTHON) -m curvewatch.receiver --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) \
		--netlist $(call pad_netlist,$(1)) $(if $(HEADER),--header $(HEADER))
$(call pad_tail,$(1),$(2))
endef

# playback checks, reference runs and correlation of one pad-corner

define pad_tail
$(PAD_DIR)/playback.json: $(PAD_DIR)/candidate.ibs $(PLAYBACK_CODE)
	$(Q)$(PYTHON) -m curvewatch.twin --kit $(PAD_KIT) --pad $(1) --out $(PAD_DIR)

$(PAD_DIR)/reference.json: $(foreach case,$(call cases_of,$(1)),$(PAD_DIR)/ref_$(case).json) $(PAD_DIR)/cases $(call kit_code,$(REFERENCE_CODE),$(PAD_KIT))
	$(Q)$(PYTHON) -m curvewatch.reference collect --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(SAMPLE_OPTION)

# The cases the run takes, rewritten only when they change, so that reference.json is collected
# again under another sample.
$(PAD_DIR)/cases: FORCE
	@mkdir -p $$(@D)
	@echo '$(call cases_of,$(1))' | cmp -s - $$@ || echo '$(call cases_of,$(1))' > $$@

$(PAD_DIR)/reference_step0.5.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(call kit_code,$(REFERENCE_CODE),$(PAD_KIT)) $(foreach receiver,$(RECEIVER_$(1)),$(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/candidate.ibs)
	$(Q)$(PYTHON) -m curvewatch.reference --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) \
		$(foreach receiver,$(RECEIVER_$(1)),--receiver-netlist $(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/netlist.spice) --step-scale 0.5

$(PAD_DIR)/correlation.json: $(PAD_DIR)/reference.json $(PAD_DIR)/candidate.ibs $(CORRELATION_CODE) $(foreach receiver,$(RECEIVER_$(1)),$(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/candidate.ibs)
	$(Q)$(PYTHON) -m curvewatch.correlation --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) --build $(BUILD)
endef

$(foreach kit,$(KITS),$(foreach pad,$(call pads_of,$(kit)),$(foreach corner,$(call corners_of,$(kit)),\
	$(eval $(call $(if $(filter Input,$(TYPE_$(pad))),receiver_corner,pad_corner),$(pad),$(corner))))))

# one reference case of a pad-corner: a job of its own, so the cases of a pad run side by side.
#   A case that holds a 3-state pad of a shared folder in its high-impedance state runs once a
#   corner in that folder, under its own lock, for whichever pad asks first (curvewatch.reference).

define reference_case
$(BUILD)/$(KIT_$(1))/$(1)/$(2)/ref_$(3).json: $(BUILD)/$(KIT_$(1))/$(1)/$(2)/netlist.spice $(BUILD)/$(KIT_$(1))/$(1)/$(2)/header.spice \
		$(call kit_code,$(REFERENCE_CODE),$(KIT_$(1))) $(foreach receiver,$(CASE_RECEIVER_$(1)_$(3)),$(BUILD)/$(KIT_$(1))/$(receiver)/$(2)/candidate.ibs)
	$(Q)$(PYTHON) -m curvewatch.reference case --kit $(KIT_$(1)) --pad $(1) --corner $(2) --case $(3) \
		--out $(BUILD)/$(KIT_$(1))/$(1)/$(2) $(SAMPLE_OPTION) $(STEP_SCALE_OPTION) \
		$(foreach receiver,$(CASE_RECEIVER_$(1)_$(3)),--receiver-netlist $(BUILD)/$(KIT_$(1))/$(receiver)/$(2)/netlist.spice)
endef

$(foreach kit,$(KITS),$(foreach pad,$(call pads_of,$(kit)),$(foreach corner,$(call corners_of,$(kit)),\
	$(foreach case,$(call cases_of,$(pad)),$(eval $(call reference_case,$(pad),$(corner),$(case)))))))

models_of = $(foreach pad,$(call pads_of,$(1)),$(foreach corner,$(call corners_of,$(1)),$(BUILD)/$(1)/$(pad)/$(corner)/model.json))
MODELS := $(foreach kit,$(KITS),$(call models_of,$(kit)))
CANDIDATES := $(MODELS:model.json=candidate.ibs)
PLAYBACKS := $(MODELS:model.json=playback.json)
correlations_of = $(foreach pad,$(call pads_of,$(1)),$(if $(CASES_$(pad)),$(foreach corner,$(call corners_of,$(1)),\
	$(BUILD)/$(1)/$(pad)/$(corner)/correlation.json)))
CORRELATIONS := $(foreach kit,$(KITS),$(call correlations_of,$(kit)))
# The merge record stands for the kit file, which is not written when every pad has a listed corner.
IBIS_FILES := $(foreach kit,$(KITS),$(BUILD)/ibis/$(SIGNOFF_$(kit)).merge.json)
REPORTS := $(foreach kit,$(KITS),$(if $(strip $(call correlations_of,$(kit))),$(BUILD)/report/$(kit)/report.md))

# Every candidate (KIT= for one kit's), and the receiver results other pads share, without a
# merge: a planted writer fault stops the merge, and its sign-off benches still need their folders.
candidates: $(if $(KIT),$(patsubst %model.json,%candidate.ibs,$(call models_of,$(KIT))),$(CANDIDATES))
models: $(MODELS)
playback: $(PLAYBACKS)
references: $(CORRELATIONS:correlation.json=reference.json)

# The reference step holds when halving it moves no index by more than a fifth of its bound.
# KIT= studies one kit's pad-corners.
STUDIED := $(if $(KIT),$(call correlations_of,$(KIT)),$(CORRELATIONS))
step-study: $(STUDIED:correlation.json=reference.json) $(STUDIED:correlation.json=reference_step0.5.json)
	$(PYTHON) -m curvewatch.reference study $(patsubst %/correlation.json,%,$(STUDIED))
correlation: $(CORRELATIONS)

# Transient settings study: every candidate of curvewatch/study.py against a run at a quarter of
# its step, for V-t, TDR and reference runs of every kit at every corner (doc/method.rst).
STUDY := $(BUILD)/study
tdr_pads_of = $(foreach pad,$(PADS_$(1)),$(if $(SHARED_$(pad)),,$(pad))) $(foreach group,$(SHARED_$(1)),$(SHARED_OWNER_$(group)))

define study_item
$(STUDY)/$(1)/$(2)/$(3)/$(4)/study.json: $(BUILD)/$(1)/$(3)/$(4)/netlist.spice $(if $(filter reference,$(2)),$(foreach receiver,$(RECEIVER_$(3)),$(BUILD)/$(1)/$(receiver)/$(4)/netlist.spice)) $(RUN_CODE) curvewatch/study.py curvewatch/reference.py
	$(Q)$(PYTHON) -m curvewatch.study $(2) --kit $(1) --pad $(3) --corner $(4) --stage $(BUILD)/$(1)/$(3)/$(4) \
		--out $(STUDY)/$(1)/$(2)/$(3)/$(4) $(foreach receiver,$(RECEIVER_$(3)),--receiver-netlist $(BUILD)/$(1)/$(receiver)/$(4)/netlist.spice)
endef

STUDY_ITEMS :=
$(foreach kit,$(KITS),$(foreach corner,$(CORNERS),\
	$(foreach pad,$(PADS_$(kit)),$(if $(filter Input,$(TYPE_$(pad))),,\
		$(eval $(call study_item,$(kit),vt,$(pad),$(corner)))$(eval STUDY_ITEMS += $(STUDY)/$(kit)/vt/$(pad)/$(corner)/study.json)))\
	$(foreach pad,$(call tdr_pads_of,$(kit)),\
		$(eval $(call study_item,$(kit),tdr,$(pad),$(corner)))$(eval STUDY_ITEMS += $(STUDY)/$(kit)/tdr/$(pad)/$(corner)/study.json))\
	$(foreach pad,$(PADS_$(kit)),$(if $(CASES_$(pad)),\
		$(eval $(call study_item,$(kit),reference,$(pad),$(corner)))$(eval STUDY_ITEMS += $(STUDY)/$(kit)/reference/$(pad)/$(corner)/study.json)))))

$(STUDY)/%/calibration/study.json: $(RUN_CODE) curvewatch/study.py
	$(Q)$(PYTHON) -m curvewatch.study calibration --kit $* --out $(STUDY)/$*/calibration

transient-study: $(STUDY_ITEMS) $(foreach kit,$(KITS),$(STUDY)/$(kit)/calibration/study.json)
	$(PYTHON) -m curvewatch.study summary --out $(STUDY)/summary.json $^

# DC option of the gpiov2 sweeps: every state on the start grid at every corner, with and
# without gminfactor, each currents held within a thousandth of the reduction tolerance.
DC_OPTION := gminfactor=1000
DC_STUDY_PAD := gpio_fast

define dc_item
$(STUDY)/sky130/dc/$(1)/$(2)/$(3)/dc.json: $(BUILD)/sky130/$(DC_STUDY_PAD)/$(1)/netlist.spice $(RUN_CODE) curvewatch/study.py
	$(Q)$(PYTHON) -m curvewatch.study dc --kit sky130 --pad $(DC_STUDY_PAD) --corner $(1) --state $(2) \
		--stage $(BUILD)/sky130/$(DC_STUDY_PAD)/$(1) --out $(STUDY)/sky130/dc/$(1)/$(2)/$(3) $(if $(filter option,$(3)),--dc-option $(DC_OPTION))
endef

DC_ITEMS := $(foreach corner,$(CORNERS),$(foreach state,off low high,$(foreach kind,plain option,$(STUDY)/sky130/dc/$(corner)/$(state)/$(kind)/dc.json)))
$(foreach corner,$(CORNERS),$(foreach state,off low high,$(foreach kind,plain option,$(eval $(call dc_item,$(corner),$(state),$(kind))))))

dc-study: $(DC_ITEMS)
	$(PYTHON) -m curvewatch.study dc-summary --out $(STUDY)/sky130/dc/summary.json $^

# kit files, less the misses in signoff/pending

ibis: $(IBIS_FILES)

define kit_file
$(BUILD)/ibis/$(SIGNOFF_$(1)).merge.json: $(call models_of,$(1)) $(patsubst %model.json,%playback.json,$(call models_of,$(1))) \
		$(call correlations_of,$(1)) signoff/pending $(wildcard signoff/$(SIGNOFF_$(1))*.toml) \
		$(BUILD)/ibis/$(SIGNOFF_$(1)).sample $(MERGE_CODE)
	$(Q)$(PYTHON) -m curvewatch.merge --kit $(1) --out $(BUILD)/ibis/$(SIGNOFF_$(1)).ibs --build $(BUILD) \
		$(SAMPLE_OPTION) $(call models_of,$(1))

# The kit's sample, rewritten only when it changes, so that a merge made under another
# sample is made again: models built before it would leave it standing.
$(BUILD)/ibis/$(SIGNOFF_$(1)).sample: FORCE
	@mkdir -p $$(@D)
	@echo '$(call sample_of,$(1))' | cmp -s - $$@ || echo '$(call sample_of,$(1))' > $$@

# correlation report: the method's tables of every pad and case, and the histograms
$(BUILD)/report/$(1)/report.md: $(call correlations_of,$(1)) $(BUILD)/ibis/$(SIGNOFF_$(1)).merge.json $(REPORT_CODE)
	$(Q)$(PYTHON) -m curvewatch.report --kit $(1) --build $(BUILD) --out $(BUILD)/report/$(1) \
		$(if $(call sample_of,$(1)),--sample $(SAMPLE)) $(call correlations_of,$(1))
endef

$(foreach kit,$(KITS),$(eval $(call kit_file,$(kit))))

report: $(REPORTS)

# sign-off benches: one pad at SIGNOFF_CORNER, built only in its own folder and, where
# the pad shares its high-impedance results, that corner's shared folder

# A bench outside the sample stops here rather than build what the sample leaves out.
ifneq ($(filter bench corr-check,$(MAKECMDGOALS)),)
ifneq ($(call sample_of,$(KIT_$(PAD))),)
ifeq ($(and $(filter $(PAD),$(call pads_of,$(KIT_$(PAD)))),$(filter $(CORNER),$(call corners_of,$(KIT_$(PAD))))),)
$(error pad $(PAD) at corner $(CORNER) is outside the sample $(SAMPLE) (pads $(call pads_of,$(KIT_$(PAD))), corners $(call corners_of,$(KIT_$(PAD)))))
endif
endif
endif

bench: $(addprefix $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER)/,model.json playback.json $(if $(CASES_$(PAD)),correlation.json))
	$(EXTRACT) figures --kit $(KIT_$(PAD)) --pad $(PAD) --out $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER)

# One correlation figure of a pad-corner against its class bound, for the planted faults
corr-check: $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER)/correlation.json
	$(PYTHON) -m curvewatch.correlation --kit $(KIT_$(PAD)) --pad $(PAD) --corner $(CORNER) \
		--out $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER) --check $(FIGURE)

# The drive settings that share a folder must agree on its sweeps at each corner (recorded in
# doc/method.rst): each other setting is swept on the shared grids and compared.
setting-check: $(foreach kit,$(KITS),$(foreach group,$(SHARED_$(kit)),$(BUILD)/$(kit)/$(group)/$(or $(CORNER),typ)/iv.json))
	$(foreach kit,$(KITS),$(foreach group,$(SHARED_$(kit)),$(EXTRACT) settingcheck --kit $(kit) --group $(group) \
		--corner $(or $(CORNER),typ) --out $(BUILD)/$(kit)/$(group)/$(or $(CORNER),typ) &&)) true

# The sign-off command may start this bench once per corner side by side, so each run
# takes the folder it is given.
#   KIT names the kit whose integration method the calibration uses.
tdr-cal: $(VENV)/stamp
	$(EXTRACT) calibrate --kit $(or $(KIT),ihp-sg13g2) --out $(or $(SIGNOFF_DIR),$(BUILD)/tdr_cal/$(or $(KIT),ihp-sg13g2))

# tests and sign-off

unit: $(VENV)/stamp
	$(PYTHON) -m pytest -q -m "not race" tests

# benches side by side in a clean tree, sharing the receiver pad's locked build
race: $(VENV)/stamp
	$(PYTHON) -m pytest -q -m race tests

# SIGNOFF OPEN exits 0, so CI also fails on a pending row that would hide an unmet check.
pending-check: $(VENV)/stamp
	$(PYTHON) -m curvewatch.pending signoff/pending

# One configuration a kit, that of the kit's sample where SAMPLE gives one, and the target
# fails when any run does.
SIGNOFF_CONFIGS := $(foreach kit,$(KITS),$(or $(SAMPLE_SIGNOFF_$(kit)_$(SAMPLE)),$(SIGNOFF_$(kit))))

signoff: netlists
	status=0; for name in $(SIGNOFF_CONFIGS); do \
		signoff run signoff/$$name.toml || status=1; done; exit $$status

# The kit files are built first, one job per core, so the sign-off benches find their
# folders up to date: the headers and netlists they are handed equal ours in text.
#   CI runs the ci sample, and a release needs the whole run as well. Every step that builds
#   names its SAMPLE, so that one on the caller's command line cannot reach it. The build goals
#   share one make run, so the reference runs start while the shared sweeps still run.
test:
	$(MAKE) unit
	$(MAKE) race
	$(MAKE) pending-check
	$(MAKE) candidates ibis report SAMPLE=ci
	$(MAKE) signoff SAMPLE=ci

release-check:
	$(MAKE) candidates ibis report SAMPLE=
	$(MAKE) signoff SAMPLE=

clean:
	rm -rf $(BUILD)

FORCE:
