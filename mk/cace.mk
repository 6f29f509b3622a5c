# tubias: CACE datasheet and full characterisation (included by the Makefile).
# Uses DESIGNS, BUILD, JOBS, TCLSH of the Makefile.
VENV          := .venv
CACE          := $(VENV)/bin/cace
PYTHON        := $(VENV)/bin/python
# versions the registry served when this was written (README, Tools)
CACE_PKGS     := cace==2.13.0 matplotlib==3.11.2 numpy==2.4.6
# datasheet: short (the corners of make test) or full (every corner, as cace/ holds it)
DATASHEET_FORM ?= short
# CACE's netlist source once the layout exists: pex (tubias's flat extraction with every
# capacitance, the netlist of make sim-cx-*; datasheet/cace_run.tcl says why), rcx (CACE's own
# R+C extraction) or layout; empty: the schematic only
DATASHEET_LAYOUT_SOURCE ?= pex
# CACE's own job count: 2.13 was seen to stall with 5 jobs on 8 cores, and once with 2 (the
# PTAT reference's short form), there because its parameter threads swap sys.stdout under
# each other (likely the 5-job stall too); datasheet/cace_run.tcl runs CACE with its console
# pinned (tubias::cace_command) against it; the cap stays, as CI has two cores
CACE_JOBS     := $(shell n=$(or $(JOBS),2); [ $$n -gt 2 ] && n=2; echo $$n)
# the blocks with a CACE datasheet (lib/tubias/cace.tcl: cace_duts), each block:spec table;
# tubias's check of that table is what CACE's verdicts are held against
CACE_BLOCKS   := tubias_pair:spec.tsv tubias_ptat:ptat.tsv
# Monte Carlo runs of each kind (process-only, mismatch-only) in make characterise
MC_RUNS       ?= 200
# the ASV-generator paper's text, for its Tables 2, 3, 6 and 7 beside tubias's figures
PAPER         ?= ../shared/refs/standard-cell-inverter-asv-generators.txt
# what each page says of its making (datasheet/report.py --command, --figures): the command that
# wrote it (make, the main job, passes its own) and the run its figures come from
REPORT_COMMAND ?= make $@
REPORT_FIGURES ?= the build tree as that command left it (each stage's figures from its last run)
REPORT        = $(PYTHON) datasheet/report.py --command '$(REPORT_COMMAND)' --figures '$(REPORT_FIGURES)'

.PHONY: venv datasheet characterise

venv: $(CACE)    ## CACE (and matplotlib, numpy for the plots) in .venv, from the package registry

$(CACE):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(CACE_PKGS)
	@test -x $(CACE)

# Each block: CACE on the schematic beside the check of the schematic; on the layout when the
# block has one (its Magic layout in the design, or tubias's flat extraction of it in
# build/<name>/layout/pexc: the PTAT reference's layout may come later than the pair's; with
# one and not the other cace_run.tcl says which is missing and the target fails)
datasheet: venv netlist  ## CACE on every design and block (DATASHEET_FORM=short|full) beside tubias's check; docs into designs/<name>/docs
	@$(MAKE) --no-print-directory sim-$(DATASHEET_FORM)
	@if [ "$(DATASHEET_LAYOUT_SOURCE)" = pex ]; then $(MAKE) --no-print-directory sim-cx-$(DATASHEET_FORM); fi
	@rc=0; for d in $(DESIGNS); do \
	  for bs in $(CACE_BLOCKS); do b=$${bs%%:*}; s=$${bs#*:}; \
	    $(TCLSH) check/check.tcl spec/$$s $(BUILD)/$$d $(DATASHEET_FORM) --quiet; \
	    $(TCLSH) datasheet/cace_run.tcl --block $$b designs/$$d $(BUILD)/$$d $(DATASHEET_FORM) $(CACE_JOBS) schematic || rc=1; \
	    if [ -n "$(DATASHEET_LAYOUT_SOURCE)" ] && { [ -f designs/$$d/mag/$$b.mag ] || [ -f $(BUILD)/$$d/layout/pexc/$$b.spice ]; }; then \
	      [ "$(DATASHEET_LAYOUT_SOURCE)" = pex ] && $(TCLSH) check/check.tcl spec/$$s $(BUILD)/$$d $(DATASHEET_FORM) --source cx --quiet; \
	      $(TCLSH) datasheet/cace_run.tcl --block $$b designs/$$d $(BUILD)/$$d $(DATASHEET_FORM) $(CACE_JOBS) $(DATASHEET_LAYOUT_SOURCE) || rc=1; fi; \
	  done; \
	  $(REPORT) designs/$$d $(BUILD)/$$d $(PAPER) || rc=1; \
	done; exit $$rc

characterise: venv netlist  ## Monte Carlo (process and mismatch, MC_RUNS each), Bode and rejection curves, temperature plots; docs
	@rc=0; for d in $(DESIGNS); do \
	  $(TCLSH) datasheet/characterise.tcl designs/$$d $(BUILD)/$$d $(JOBS) $(MC_RUNS) || rc=1; \
	  $(REPORT) designs/$$d $(BUILD)/$$d $(PAPER) || rc=1; \
	done; exit $$rc
