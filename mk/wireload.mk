# DOUBLED WIRE LOAD
# A run keeps its exit status in CORNER.exit and never fails make itself, so the other runs go on
# and the table names every failure. The table step fails when any run failed.
WIRELOAD := build/wireload
WIRELOAD_TOOL := python3 benches/wireload.py
WIRELOAD_DOC := doc/wireload.md

.PHONY: wireload2x

# The names are read only for this goal, so other targets do not parse the configuration.
define wireload_names
$(shell $(WIRELOAD_TOOL) names $(1) --config $(CONFIG))$(if $(filter 0,$(.SHELLSTATUS)),,$(error wireload: the $(1) of $(CONFIG) could not be read))
endef

ifneq ($(filter wireload2x,$(MAKECMDGOALS)),)
WIRELOAD_COMMAND := $(strip make $(filter -j%,$(MAKEFLAGS)) wireload2x)
ifeq ($(origin WIRELOAD_BENCHES),undefined)
WIRELOAD_BENCHES := $(call wireload_names,benches)
else
WIRELOAD_COMMAND += WIRELOAD_BENCHES="$(WIRELOAD_BENCHES)"
endif
ifeq ($(origin WIRELOAD_CORNERS),undefined)
WIRELOAD_CORNERS := $(call wireload_names,corners)
else
WIRELOAD_COMMAND += WIRELOAD_CORNERS="$(WIRELOAD_CORNERS)"
endif
WIRELOAD_NO_CORNERS := $(call wireload_names,no-corners)

# Runs in the configuration's order, so the long lane and model runs start first under -j.
WIRELOAD_RUNS := $(foreach bench,$(filter-out $(WIRELOAD_NO_CORNERS),$(WIRELOAD_BENCHES)),\
	$(foreach corner,$(WIRELOAD_CORNERS),$(foreach scale,1 2,$(WIRELOAD)/$(scale)/$(bench)/$(corner).exit)))
endif

wireload2x: $(WIRELOAD_RUNS)
	$(WIRELOAD_TOOL) table --config $(CONFIG) --runs $(WIRELOAD) --benches "$(strip $(WIRELOAD_BENCHES))" \
		--corners "$(strip $(WIRELOAD_CORNERS))" --command '$(WIRELOAD_COMMAND)' --doc $(WIRELOAD_DOC)

# The stem is SCALE/BENCH/CORNER.
$(WIRELOAD)/%.exit: all
	@rm -rf $(WIRELOAD)/$* $(WIRELOAD)/$*.log $@
	@mkdir -p $(dir $@)
	signoff sim $(CONFIG) $(word 2,$(subst /, ,$*)) --corner $(word 3,$(subst /, ,$*)) \
		--at wire_scale=$(word 1,$(subst /, ,$*)) -j 1 --out $(WIRELOAD)/$* > $(WIRELOAD)/$*.log 2>&1; \
		echo $$? > $@
