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
EXTRACT := $(PYTHON) -m curvewatch.extract
STEP_SCALE ?= 1
STEP_SCALE_OPTION := $(if $(filter-out 1,$(STEP_SCALE)),--step-scale $(STEP_SCALE))
# ONE_PER_RUN=1 runs every analysis in an ngspice process of its own, for the batching comparison
ONE_PER_RUN_OPTION := $(if $(filter 1,$(ONE_PER_RUN)),--one-per-run)
CONFIG := config/kits.toml config/pads.toml config/loads.toml
RUN_CODE := $(addprefix curvewatch/,config.py netlist.py shared.py spice.py tables.py extract.py) $(CONFIG)
IBIS_CODE := $(addprefix curvewatch/,config.py tables.py ibis.py) config/loads.toml
PLAYBACK_CODE := $(IBIS_CODE) $(addprefix curvewatch/,spice.py playback.py twin.py) $(wildcard curvewatch/decks/twin*.sp)
REFERENCE_CODE := $(RUN_CODE) $(addprefix curvewatch/,reference.py indexes.py decks/reference.sp)
CORRELATION_CODE := $(PLAYBACK_CODE) $(addprefix curvewatch/,reference.py indexes.py correlate.py correlation.py)

.PHONY: all venv netlists ibis candidates models playback references correlation report test unit pending-check signoff \
	bench corr-check tdr-cal setting-check step-study race clean FORCE
.DELETE_ON_ERROR:

all: ibis report

# environment

$(BUILD)/config.mk: config/kits.toml config/pads.toml config/loads.toml curvewatch/config.py
	@mkdir -p $(BUILD)
	$(PYTHON_SYSTEM) -m curvewatch.config make > $@.$$$$.tmp && mv $@.$$$$.tmp $@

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
#   The shared step holds the folder's lock and rebuilds only what its inputs changed, so
#   it runs on every call and touches its files only when it builds them.

define shared_corner
$(BUILD)/$(1)/$(2)/$(3)/iv.json $(BUILD)/$(1)/$(2)/$(3)/tdr.json $(BUILD)/$(1)/$(2)/$(3)/ac.json &: $(if $(NETLIST),,netlists) FORCE
	$(Q)$(EXTRACT) shared --kit $(1) --group $(2) --corner $(3) --out $(BUILD)/$(1)/$(2)/$(3) \
		--netlist $(or $(NETLIST),$(BUILD)/netlists/$(SHARED_CELL_$(2)).spice) \
		$(if $(HEADER),--header $(HEADER)) $(STEP_SCALE_OPTION) $(ONE_PER_RUN_OPTION)
endef

$(foreach kit,$(KITS),$(foreach group,$(SHARED_$(kit)),$(foreach corner,$(CORNERS),\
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

$(PAD_DIR)/iv.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(RUN_CODE) curvewatch/decks/iv.sp $(if $(PAD_SHARED_DIR),$(PAD_SHARED_DIR)/iv.json)
	$(Q)$(EXTRACT) iv --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION) $(ONE_PER_RUN_OPTION)

$(PAD_DIR)/vt.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(RUN_CODE) curvewatch/decks/vt.sp
	$(Q)$(EXTRACT) vt --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION) $(ONE_PER_RUN_OPTION)

$(PAD_DIR)/tdr.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(RUN_CODE) curvewatch/decks/tdr.sp
	$(Q)$(EXTRACT) tdr --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION)

$(PAD_DIR)/ac.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(RUN_CODE) curvewatch/decks/ac.sp
	$(Q)$(EXTRACT) ac --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR)

$(PAD_DIR)/model.json: $(PAD_DIR)/iv.json $(addprefix $(or $(PAD_SHARED_DIR),$(PAD_DIR))/,tdr.json ac.json) $(if $(filter Input,$(TYPE_$(1))),,$(PAD_DIR)/vt.json) $(RUN_CODE)
	$(Q)$(EXTRACT) model --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) $(STEP_SCALE_OPTION)

$(PAD_DIR)/candidate.ibs: $(PAD_DIR)/model.json $(IBIS_CODE)
	$(Q)$(PYTHON) -m curvewatch.ibis candidate $$< $$@
$(call pad_tail,$(1),$(2))
endef

# An Input pad is another pad's receiver in the correlation, so benches of several pads can
# ask for its candidate side by side. Its whole build runs in one locked step, which touches
# a file only when it builds it.

define receiver_corner
$(eval PAD_KIT := $(KIT_$(1)))
$(eval PAD_DIR := $(BUILD)/$(KIT_$(1))/$(1)/$(2))
$(addprefix $(PAD_DIR)/,netlist.spice header.spice iv.json tdr.json ac.json model.json candidate.ibs) &: $(if $(NETLIST),,netlists) FORCE
	$(Q)$(EXTRACT) receiver --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) \
		--netlist $(call pad_netlist,$(1)) $(if $(HEADER),--header $(HEADER))
$(call pad_tail,$(1),$(2))
endef

# playback checks, reference runs and correlation of one pad-corner

define pad_tail
$(PAD_DIR)/playback.json: $(PAD_DIR)/candidate.ibs $(PLAYBACK_CODE)
	$(Q)$(PYTHON) -m curvewatch.twin --kit $(PAD_KIT) --pad $(1) --out $(PAD_DIR)

$(PAD_DIR)/reference.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(REFERENCE_CODE) $(foreach receiver,$(RECEIVER_$(1)),$(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/candidate.ibs)
	$(Q)$(PYTHON) -m curvewatch.reference --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) \
		$(foreach receiver,$(RECEIVER_$(1)),--receiver-netlist $(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/netlist.spice) $(STEP_SCALE_OPTION)

$(PAD_DIR)/reference_step0.5.json: $(PAD_DIR)/netlist.spice $(PAD_DIR)/header.spice $(REFERENCE_CODE) $(foreach receiver,$(RECEIVER_$(1)),$(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/candidate.ibs)
	$(Q)$(PYTHON) -m curvewatch.reference --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) \
		$(foreach receiver,$(RECEIVER_$(1)),--receiver-netlist $(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/netlist.spice) --step-scale 0.5

$(PAD_DIR)/correlation.json: $(PAD_DIR)/reference.json $(PAD_DIR)/candidate.ibs $(CORRELATION_CODE) $(foreach receiver,$(RECEIVER_$(1)),$(BUILD)/$(PAD_KIT)/$(receiver)/$(2)/candidate.ibs)
	$(Q)$(PYTHON) -m curvewatch.correlation --kit $(PAD_KIT) --pad $(1) --corner $(2) --out $(PAD_DIR) --build $(BUILD)
endef

$(foreach pad,$(ALL_PADS),$(foreach corner,$(CORNERS),\
	$(eval $(call $(if $(filter Input,$(TYPE_$(pad))),receiver_corner,pad_corner),$(pad),$(corner)))))

models_of = $(foreach pad,$(PADS_$(1)),$(foreach corner,$(CORNERS),$(BUILD)/$(1)/$(pad)/$(corner)/model.json))
MODELS := $(foreach kit,$(KITS),$(call models_of,$(kit)))
CANDIDATES := $(MODELS:model.json=candidate.ibs)
PLAYBACKS := $(MODELS:model.json=playback.json)
correlations_of = $(foreach pad,$(PADS_$(1)),$(if $(CASES_$(pad)),$(foreach corner,$(CORNERS),\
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
step-study: $(CORRELATIONS:correlation.json=reference.json) $(CORRELATIONS:correlation.json=reference_step0.5.json)
	$(PYTHON) -m curvewatch.reference study $(patsubst %/correlation.json,%,$(CORRELATIONS))
correlation: $(CORRELATIONS)

# kit files, less the misses in signoff/pending

ibis: $(IBIS_FILES)

define kit_file
$(BUILD)/ibis/$(SIGNOFF_$(1)).merge.json: $(call models_of,$(1)) $(patsubst %model.json,%playback.json,$(call models_of,$(1))) \
		$(call correlations_of,$(1)) signoff/pending signoff/$(SIGNOFF_$(1)).limits.toml signoff/$(SIGNOFF_$(1)).toml \
		$(IBIS_CODE) $(CORRELATION_CODE)
	$(Q)$(PYTHON) -m curvewatch.ibis merge --kit $(1) --out $(BUILD)/ibis/$(SIGNOFF_$(1)).ibs --build $(BUILD) \
		$(call models_of,$(1))

# correlation report: the method's tables of every pad and case, and the histograms
$(BUILD)/report/$(1)/report.md: $(call correlations_of,$(1)) $(BUILD)/ibis/$(SIGNOFF_$(1)).merge.json $(CORRELATION_CODE)
	$(Q)$(PYTHON) -m curvewatch.correlate report --out $(BUILD)/report/$(1) $(call correlations_of,$(1))
endef

$(foreach kit,$(KITS),$(eval $(call kit_file,$(kit))))

report: $(REPORTS)

# sign-off benches: one pad at SIGNOFF_CORNER, built only in its own folder and, where
# the pad shares its high-impedance results, that corner's shared folder

bench: $(addprefix $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER)/,model.json playback.json $(if $(CASES_$(PAD)),correlation.json))
	$(EXTRACT) figures --kit $(KIT_$(PAD)) --pad $(PAD) --out $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER)

# One correlation figure of a pad-corner against its class bound, for the planted faults
corr-check: $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER)/correlation.json
	$(PYTHON) -m curvewatch.correlation --kit $(KIT_$(PAD)) --pad $(PAD) --corner $(CORNER) \
		--out $(BUILD)/$(KIT_$(PAD))/$(PAD)/$(CORNER) --check $(FIGURE)

# The drive settings that share a high-impedance folder must agree on it (run at typ, recorded
# in doc/method.rst): each other setting is swept on the shared grid and compared.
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

# Both configurations run, and the target fails when either does.
signoff: netlists
	status=0; for name in $(foreach kit,$(KITS),$(SIGNOFF_$(kit))); do \
		signoff run signoff/$$name.toml || status=1; done; exit $$status

# The kit files are built first, one job per core, so the sign-off benches find their
# folders up to date: the headers and netlists they are handed equal ours in text.
test:
	$(MAKE) unit
	$(MAKE) race
	$(MAKE) pending-check
	$(MAKE) candidates
	$(MAKE) ibis report
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)

FORCE:
