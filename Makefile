#------------------------------------------------------------------------------
# Makefile    Builds every view and runs sign-off
#------------------------------------------------------------------------------

SHELL      := /bin/bash
MAGIC      := tools/magic.sh
TCLSH      := tclsh
SIGNOFF    := signoff
PYTHON_EXE ?= python3

PRIM_CASES := $(wildcard tests/cases/primitives/*.params)
PRIM_CELLS := $(basename $(notdir $(PRIM_CASES)))
PRIM_GDS   := $(PRIM_CELLS:%=build/primitives/%.gds)
LIB_TCL    := $(wildcard lib/*.tcl)
CONFIGS    := signoff/primitives.toml signoff/tia.toml signoff/crossing.toml

.PHONY: all primitives tables sizing bench-sizing schematics benches netlists layout models fit-model cf cf-extracted test signoff levels bias-study bias-rows check-figures check-guard pictures clean

all: primitives tables sizing netlists layout models
	$(MAKE) signoff
	$(MAKE) levels
	$(MAKE) bias-rows
	$(MAKE) check-figures

#------------------------------------------------------------------------------
# primitive library
#------------------------------------------------------------------------------

primitives: $(PRIM_GDS)

build/primitives/%.gds: tests/cases/primitives/%.params $(LIB_TCL) tools/build_primitive.tcl
	@mkdir -p build/primitives
	DIVMAG_PARAMS=$< DIVMAG_OUT=build/primitives $(MAGIC) tools/build_primitive.tcl \
		> build/primitives/$*.log 2>&1 || { tail -n 20 build/primitives/$*.log; exit 1; }

#------------------------------------------------------------------------------
# device tables
#------------------------------------------------------------------------------

tables: build/tables/.done

build/tables/.done: tools/gmid.tcl tools/corners.tcl signoff/tia.limits.toml
	$(TCLSH) tools/gmid.tcl build/tables
	@touch $@

#------------------------------------------------------------------------------
# grid search
#------------------------------------------------------------------------------

SIZE_TCL   := tools/size_tia.tcl tools/size_report.tcl tools/size_design.tcl tools/polelist.tcl

sizing: build/sizing/proposal.tcl

# The report runs print to report.txt; the design run writes the proposal
# only when it finds a feasible point.
build/sizing/proposal.tcl: build/tables/.done $(SIZE_TCL) signoff/tia.limits.toml
	@mkdir -p build/sizing
	$(TCLSH) tools/size_tia.tcl report -model both > build/sizing/report.txt \
		|| { cat build/sizing/report.txt; exit 1; }
	$(TCLSH) tools/size_tia.tcl design -out build/sizing > build/sizing/design.txt 2> build/sizing/design.log \
		|| { cat build/sizing/design.txt; tail -n 5 build/sizing/design.log; exit 1; }
	@cat build/sizing/report.txt build/sizing/design.txt

# A benchmark for the doc, never a timed test.
bench-sizing: build/tables/.done
	$(TCLSH) tools/size_tia.tcl report -bench 200

#------------------------------------------------------------------------------
# amplifier schematics, testbenches and their netlists
#------------------------------------------------------------------------------

XSCHEM     := xschem --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc -q -x -n -s
# xschem keeps only the last --tcl option, so each call passes one
XSCHEM_LIB := append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/tia
TIA_CELLS  := tia tia_amp tia_fb
TIA_BENCH  := op ac ac_cells noise loopgain step offset offset_null psrr startup levels terms startup_ref reference bias
TIA_GEN    := design/tia/make_schematics.tcl design/tia/circuit.tcl design/tia/params.tcl

# The schematics and testbenches are committed; these targets rewrite them.
schematics:
	$(TCLSH) design/tia/make_schematics.tcl

benches:
	$(TCLSH) benches/tia/make_benches.tcl

netlists: $(TIA_CELLS:%=build/design/%.spice) $(TIA_BENCH:%=build/benches/tia/%.spice)

build/design/%.spice: design/tia/%.sch $(TIA_CELLS:%=design/tia/%.sch) $(TIA_CELLS:%=design/tia/%.sym)
	@mkdir -p build/design
	$(XSCHEM) --tcl "$(XSCHEM_LIB); set top_is_subckt 1" -o $(CURDIR)/build/design $(CURDIR)/$< \
		> build/design/$*.log 2>&1 || { cat build/design/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

build/benches/tia/%.spice: benches/tia/%.sch $(TIA_CELLS:%=design/tia/%.sch) $(TIA_CELLS:%=design/tia/%.sym)
	@mkdir -p build/benches/tia
	$(XSCHEM) --tcl "$(XSCHEM_LIB)" -o $(CURDIR)/build/benches/tia $(CURDIR)/$< \
		> build/benches/tia/$*.log 2>&1 || { cat build/benches/tia/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

#------------------------------------------------------------------------------
# amplifier layout
#------------------------------------------------------------------------------

# Every drawn cell, or those named with the cells they hold or take sizes
# from (tia_fb before tia_amp, both before tia), for example
# LAYOUT_CELLS=tia_fb while working on it. Each cell's GDS and info are
# written by a Magic session of its own, and tia's LEF with it.
LAYOUT_CELLS :=

layout:
	@mkdir -p build/tia
	DIVMAG_CELLS="$(LAYOUT_CELLS)" DIVMAG_OUT=build/tia $(MAGIC) design/tia/layout.tcl \
		> build/tia/layout.log 2>&1 || { tail -n 20 build/tia/layout.log; exit 1; }

# Pictures of the drawn cells for doc/tia.md, committed as small views.
pictures: layout
	$(PYTHON_EXE) tools/layout_picture.py build/tia/tia_fb.gds doc/img/tia_fb.png 500 450
	$(PYTHON_EXE) tools/layout_picture.py build/tia/tia_amp.gds doc/img/tia_amp.png 700 1000
	$(PYTHON_EXE) tools/layout_picture.py build/tia/tia.gds doc/img/tia.png 700 1000

# Cf of the amplifier by the formula and the root-locus methods at three
# corners; a study for the doc, outside the default target.
cf: build/design/tia_amp.spice build/design/tia_fb.spice
	$(TCLSH) tools/cf_tia.tcl -method "formula locus peaking"

# Cf again, by the closed-loop sweep on the extracted tia_amp with the
# schematic's Rf and an ideal Cf per branch, 80 to 300 fF in 20 fF steps
# at three corners; a study outside the default target (doc/tia.md, 14).
cf-extracted: layout netlists
	$(SIGNOFF) extract signoff/tia.toml tia_amp
	$(TCLSH) tools/cf_tia.tcl -method peaking -amp build/extracted/tia_amp.spice \
		-out build/cf/extracted -from 80f -to 300f -count 12

#------------------------------------------------------------------------------
# two-pole model
#------------------------------------------------------------------------------

OPENVAF    := openvaf
MODEL_RUNS := build/signoff/tia/spec/model

models: build/models/tia_2pole.osdi

# generic code, so that the library loads on any x86-64 machine
build/models/tia_2pole.osdi: models/tia_2pole.va
	@mkdir -p build/models
	$(OPENVAF) --target_cpu generic -o $@ $< > build/models/tia_2pole.log 2>&1 \
		|| { cat build/models/tia_2pole.log; exit 1; }

# Refits the committed view to the extracted curves that the model bench
# of the last sign-off run of tia kept.
fit-model:
	$(TCLSH) tools/fit_model.tcl -out models/tia_2pole_params.txt \
		$(foreach corner,tt ss_125c ff_m40c,$(corner)=$(MODEL_RUNS)/$(corner)/tz_extracted.txt)

#------------------------------------------------------------------------------
# guard-ring rule
#------------------------------------------------------------------------------

# Each pair names the protected instance and its ring by their full
# instance paths from the checked cell: the input pair inside tia_amp and
# the feedback network inside each tia_fb, all from tia. Every pair is
# checked even when one fails. Another layout is checked with, for example,
#   make check-guard GUARD_CELLS=x GUARD_LAYOUT_x=build/x/x.gds GUARD_PAIRS_x="a:a_ring"
GUARD_CELLS       := tia
GUARD_LAYOUT_tia   = build/tia/tia.gds
GUARD_PAIRS_tia    = amp/input_pair:amp/input_pair_ring \
                     fbp/feedback:fbp/feedback_ring fbn/feedback:fbn/feedback_ring

# The check itself fails every pair while a layout does not exist.
check-guard:
	@status=0; $(foreach cell,$(GUARD_CELLS),\
		$(TCLSH) tools/guard_check.tcl $(GUARD_LAYOUT_$(cell)) $(cell) $(GUARD_PAIRS_$(cell)) || status=1;) \
		exit $$status

#------------------------------------------------------------------------------
# tests and sign-off
#------------------------------------------------------------------------------

# Some tests run sign-off benches and extraction on the amplifier's
# netlists, so they are written first.
test: netlists
	$(TCLSH) tests/run.tcl

# Every configuration is run whole; the target fails when any run fails.
signoff: primitives netlists layout models
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Device levels, noise terms and the reference's startup, from benches that
# probe devices by their schematic names, at every corner of
# signoff/levels.toml; the runs are kept in build/levels.
levels: netlists
	$(TCLSH) tools/check_levels.tcl -out build/levels -jobs 3

# The bias chain's spread on the schematic, with fixed seeds: the study of
# each group's area (table in build/bias_study/table.md) and the project's
# stretch rows on the committed sizes with their second check.
bias-study: netlists
	$(TCLSH) tools/bias_study.tcl study -jobs 4

bias-rows: netlists
	$(TCLSH) tools/bias_study.tcl rows -jobs 3

# Second checks of the amplifier's bench figures, on the last sign-off run
# and the last levels run.
check-figures: build/tables/.done
	$(TCLSH) tools/check_figures.tcl

clean:
	rm -rf build
