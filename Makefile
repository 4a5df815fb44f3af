# ------------------------------------------------------------------------------
# Makefile: chains elrig stages for the written libraries
# ------------------------------------------------------------------------------
CORNER  ?= tt_025C_1v80
JOBS    ?= auto
BUDGET  ?= 9
UNSEEN  ?= 16
CELLS   ?= inv_4 nand2_2
ELRIG   := bin/elrig
STAGE   := sh scripts/stage.sh

HDLL_CELLS := $(addprefix sky130_fd_sc_hdll__,$(CELLS))
HD_CELLS   := $(addprefix sky130_fd_sc_hd__,$(CELLS))

.PHONY: all lib models unit signoff pending test clean

all: lib

# Models: probe, predict and check each cell. A miss is left out of the
# library by the library step, so it does not stop the chain here.
models:
	@for cell in $(HDLL_CELLS) $(HD_CELLS); do \
	    $(STAGE) "probe $$cell" $(ELRIG) probe -cell $$cell -budget $(BUDGET) -corner $(CORNER) -jobs $(JOBS) || exit 1; \
	    $(STAGE) "predict $$cell" $(ELRIG) predict -cell $$cell -corner $(CORNER) || exit 1; \
	    $(STAGE) "check $$cell" $(ELRIG) check -cell $$cell -unseen $(UNSEEN) -corner $(CORNER) -jobs $(JOBS); \
	    status=$$?; [ $$status -le 1 ] || exit $$status; \
	done

lib: models
	@$(STAGE) "library hdll" $(ELRIG) library -library hdll -corner $(CORNER) -cells "$(HDLL_CELLS)"
	@$(STAGE) "library hd" $(ELRIG) library -library hd -corner $(CORNER) -cells "$(HD_CELLS)"

unit:
	@$(STAGE) "unit tests" tclsh tests/all.tcl

signoff:
	@$(STAGE) "signoff hdll" signoff run signoff/elrig_hdll.toml
	@$(STAGE) "signoff hd" signoff run signoff/elrig_hd.toml

pending:
	@$(STAGE) "pending" tclsh scripts/pending.tcl signoff/pending build/lib

test: clean
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory lib
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
