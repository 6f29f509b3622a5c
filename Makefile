# tubias: replica-bias local-supply regulators for sky130 (see README.md)
SHELL    := /bin/bash
DESIGNS  := $(basename $(notdir $(wildcard configs/*.args)))
BUILD    := build
JOBS     ?= $(shell nproc)
TCLSH    := tclsh

.PHONY: help all designs netlist layout drc lvs pex sim-short sim-full check-short check-full sim-cx-short sim-cx-full check-cx-short check-cx-full signoff draw datasheet characterise venv test devdata ota-size doc lg-break rej-dc-attempts supply-attempts range-worst area-fixture clean
.DEFAULT_GOAL := all

help:            ## this list
	@grep -hE '^[a-z -]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*##/\t/' | expand -t 32

all:             ## main job: generate the three configurations (with their layouts), check the layouts, simulate every corner before and after extraction, the verdicts, CACE datasheets, Monte Carlo and plots
	@# the verdicts after the benches (the datasheets print their tables), then the datasheets,
	@# which publish a failing row with its figures and name this command as the one that made
	@# them; make fails at the end if any row failed; its time printed last
	@start=$$(date +%s); rc=0; \
	$(MAKE) --no-print-directory designs layout sim-full sim-cx-full || exit 1; \
	$(MAKE) --no-print-directory -k check-full check-cx-full || rc=1; \
	$(MAKE) --no-print-directory datasheet characterise 'REPORT_COMMAND=$(strip make $(MAKEOVERRIDES))' 'REPORT_FIGURES=made by the same command' || rc=1; \
	echo "make: the main job in $$(( $$(date +%s) - start )) s on $(JOBS) jobs (exit $$rc)"; exit $$rc

designs:         ## regenerate designs/<name> from configs/<name>.args
	@for d in $(DESIGNS); do bin/tubias $$(cat configs/$$d.args) --out designs/$$d || exit 1; done

netlist:         ## xschem netlists of every design into build/<name>/netlist/schematic
	@for d in $(DESIGNS); do $(TCLSH) sim/run.tcl netlist designs/$$d $(BUILD)/$$d || exit 1; done

layout:          ## DRC (Magic and KLayout), LVS, extraction and pictures of every design's layout -> build/<name>/layout; a configuration's pictures also to doc/layout/<name>.png and <name>_ptat.png
	@for d in $(DESIGNS); do $(TCLSH) layout/run.tcl all designs/$$d $(BUILD)/$$d/layout || exit 1; \
	  if [ -f configs/$$d.args ]; then mkdir -p doc/layout; cp $(BUILD)/$$d/layout/tubias_top.png doc/layout/$$d.png; \
	  cp $(BUILD)/$$d/layout/tubias_top_ptat.png doc/layout/$${d}_ptat.png; fi; done

drc lvs pex: %:  ## drc | lvs | pex: one stage of the layout flow (after make layout has drawn the cells); drc and lvs then hold the layout's rows (layout/run.tcl gate)
	@rc=0; for d in $(DESIGNS); do $(TCLSH) layout/run.tcl $* designs/$$d $(BUILD)/$$d/layout || exit 1; \
	  if [ $* != pex ]; then $(TCLSH) layout/run.tcl gate designs/$$d $(BUILD)/$$d/layout $* || rc=1; fi; done; exit $$rc

sim-short sim-full: sim-%: netlist   ## sim-short | sim-full: every bench at every corner of the form, in parallel
	@for d in $(DESIGNS); do $(TCLSH) sim/run.tcl plan designs/$$d $(BUILD)/$$d $* || exit 1; done
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach d,$(DESIGNS),-f $(BUILD)/$(d)/$*.mk) all; rc=$$?; \
	echo "sim-$*: $(words $(DESIGNS)) designs in $$(( $$(date +%s) - start )) s on $(JOBS) jobs"; exit $$rc

SPECS    := spec/spec.tsv spec/ptat.tsv

check-short check-full: check-%:   ## check-short | check-full: hold the results against spec/spec.tsv (the pair) and spec/ptat.tsv (the PTAT reference, and the block fed by it)
	@rc=0; for d in $(DESIGNS); do for s in $(SPECS); do echo "== $$d: $$s"; $(TCLSH) check/check.tcl $$s $(BUILD)/$$d $* || rc=1; done; done; exit $$rc

sim-cx-short sim-cx-full: sim-cx-%:   ## sim-cx-short | sim-cx-full: every bench on the extracted netlists (after make layout)
	@for d in $(DESIGNS); do $(TCLSH) sim/run.tcl plan designs/$$d $(BUILD)/$$d $* cx || exit 1; done
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach d,$(DESIGNS),-f $(BUILD)/$(d)/cx_$*.mk) all; rc=$$?; \
	echo "sim-cx-$*: $(words $(DESIGNS)) designs in $$(( $$(date +%s) - start )) s on $(JOBS) jobs"; exit $$rc

check-cx-short check-cx-full: check-cx-%:   ## check-cx-short | check-cx-full: the extracted figures against the spec, beside the schematic's
	@rc=0; for d in $(DESIGNS); do for s in $(SPECS); do echo "== $$d (extracted): $$s"; $(TCLSH) check/check.tcl $$s $(BUILD)/$$d $* --source cx || rc=1; done; done; exit $$rc

# a call of the generator through its own sign-off (check/signoff.tcl), and the random draw's score;
# FORM: short (what make test gives the configurations), full (what make gives them) or calls (the
# lighter check make test runs on its fixed list of calls, for time)
ARGS     ?=
NAME     ?= mine
FORM     ?= short
# FIRST=1: the sign-off stops at its first failing stage (by default every stage runs and is seen)
FIRST    ?=
N        ?= 20
SEED     ?= 1

signoff:         ## one call through the configurations' sign-off (generation; layout, DRC, LVS, extraction; every bench of the form before and after extraction; both checks; CACE; the margins): make signoff ARGS="--iref 1n --nload 16 --wpass 4u --cmiller 4p" NAME=mine [FORM=short|full|calls] [FIRST=1]
	@test -n "$(strip $(ARGS))" || { echo 'make signoff: no call given: name it in ARGS, e.g. make signoff ARGS="--iref 1n --nload 16 --wpass 4u --cmiller 4p" NAME=mine'; exit 2; }
	@case "$(FORM)" in short|full|calls) ;; *) echo "make signoff: FORM is short, full or calls, not '$(FORM)'"; exit 2;; esac
	@$(TCLSH) check/signoff.tcl --jobs $(JOBS) --form $(FORM) $(if $(FIRST),--first) '$(BUILD)/signoff/$(NAME)' $(ARGS) --name '$(NAME)'

draw:            ## a score, not a gate: N accepted calls drawn from SEED, each through make signoff's sign-off (FORM), and the fraction that signs off (make draw N=20 SEED=1)
	@case "$(FORM)" in short|full|calls) ;; *) echo "make draw: FORM is short, full or calls, not '$(FORM)'"; exit 2;; esac
	@if [ "$(FORM)" != calls ]; then $(MAKE) --no-print-directory -s venv > /dev/null || { echo "make draw: CACE could not be installed (make venv)"; exit 1; }; fi
	@$(TCLSH) check/draw.tcl $(N) $(SEED) $(BUILD)/draw/seed$(SEED) $(JOBS) $(FORM)

devdata:         ## device data of the kit's models for the hand analysis (doc/devdata/*.tsv)
	@$(TCLSH) analysis/devdata.tcl $(BUILD)/devdata doc/devdata

ota-size:        ## the OTA demonstrator against its cell size (doc/devdata/ota_size.tsv; 200-run Monte Carlo each)
	@$(TCLSH) analysis/ota_size.tcl $(BUILD)/ota_size doc/devdata $(JOBS)

rej-dc-attempts: ## the three design attempts at the VDDctrl rejection at DC, every corner of the full form on the schematic of each configuration -> doc/devdata/rej_dc_attempts.tsv and the tables of doc/rej-dc-attempts.md
	@$(TCLSH) analysis/rej_dc_attempts.tcl run $(BUILD)/rej_dc_attempts $(JOBS)
	@$(TCLSH) analysis/rej_dc_attempts.tcl summary $(BUILD)/rej_dc_attempts doc/devdata/rej_dc_attempts.tsv
	@$(TCLSH) analysis/rej_dc_attempts.tcl report doc/devdata/rej_dc_attempts.tsv doc/rej-dc-attempts.md

supply-attempts: ## the three design attempts at the specification's global supply, 0.9 V ±10 %: every corner of the full form at 0.81, 0.90 and 0.99 V on the schematic of the 4-load pair as each attempt changes it, after attempt 3's charge pump at transistor level, whose rail the pair sees -> doc/devdata/supply_attempts.tsv, supply_pump.tsv and the tables of doc/supply-attempts.md
	@$(TCLSH) analysis/supply_attempts.tcl pump $(BUILD)/supply_attempts $(JOBS) doc/devdata/supply_pump.tsv
	@$(TCLSH) analysis/supply_attempts.tcl run $(BUILD)/supply_attempts $(JOBS)
	@$(TCLSH) analysis/supply_attempts.tcl summary $(BUILD)/supply_attempts doc/devdata/supply_attempts.tsv
	@$(TCLSH) analysis/supply_attempts.tcl report doc/devdata/supply_attempts.tsv doc/supply-attempts.md

lg-break:        ## the loop-gain probe at the sense pins against the error amplifier's input, on the whole block's extraction at the short form's corners (after make layout sim-cx-short) -> doc/devdata/lg_break.tsv
	@$(TCLSH) analysis/lg_break.tcl $(BUILD) doc/devdata/lg_break.tsv $(DESIGNS)

range-worst:     ## the least favourable figure of a fixed list of calls across the accepted ranges (a sweep, not a bound) of the rows behind the list's * lines and the start-up rows: the calls at each row's worst corners, on the schematic and, for the least favourable call, the whole block's extraction -> doc/devdata/range_worst.tsv
	@$(TCLSH) analysis/range_worst.tcl run $(BUILD)/range_worst $(JOBS)
	@$(TCLSH) analysis/range_worst.tcl summary $(BUILD)/range_worst doc/devdata/range_worst.tsv

doc: devdata     ## refresh the generated tables in doc/hand-analysis.md
	@$(TCLSH) analysis/report.tcl doc/hand-analysis.md doc/devdata

AREA_CALLS ?= 96
area-fixture:    ## draw the configurations, the README's refused call and AREA_CALLS calls spread over the accepted ranges (2 at a time) -> tests/cases/pair_area.tsv, the drawn areas the area estimate is held to
	@$(TCLSH) tests/area_fixture.tcl tests/cases/pair_area.tsv $(AREA_CALLS)

test:            ## the tests, JOBS test files side by side (each file's time and each test's printed at the end): spec table, device data, generator, regeneration, short form, planted faults
	@$(TCLSH) tests/run.tcl -j $(JOBS)

include mk/cace.mk

clean:           ## remove the build tree
	rm -rf $(BUILD)
