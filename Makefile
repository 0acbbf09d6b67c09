#------------------------------------------------------------------------------
# Makefile    Builds every view and runs sign-off
#------------------------------------------------------------------------------

SHELL      := /bin/bash
MAGIC      := tools/magic.sh
TCLSH      := tclsh
SIGNOFF    := signoff

PRIM_CASES := $(wildcard tests/cases/primitives/*.params)
PRIM_CELLS := $(basename $(notdir $(PRIM_CASES)))
PRIM_GDS   := $(PRIM_CELLS:%=build/primitives/%.gds)
LIB_TCL    := $(wildcard lib/*.tcl)
CONFIGS    := signoff/primitives.toml

.PHONY: all primitives tables test signoff clean

all: primitives tables
	$(MAKE) signoff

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
# tests and sign-off
#------------------------------------------------------------------------------

test:
	$(TCLSH) tests/run.tcl

# Every configuration is run whole; the target fails when any run fails.
signoff: primitives
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
