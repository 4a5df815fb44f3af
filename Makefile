# ------------------------------------------------------------------------------
# Makefile: chains elrig stages for the written libraries
# ------------------------------------------------------------------------------
CORNER  ?= tt_025C_1v80
JOBS    ?= auto
BUDGET  ?= 9
UNSEEN  ?= 32
CELLS   ?= inv_4 buf_8 clkbuf_16 nand2_2 a21oi_2 mux2_1
ELRIG   := bin/elrig
STAGE   := sh scripts/stage.sh
MODELS  := tclsh scripts/models.tcl

HDLL_CELLS := $(addprefix sky130_fd_sc_hdll__,$(CELLS))
HD_CELLS   := $(addprefix sky130_fd_sc_hd__,$(CELLS))

# The sample that CI characterises afresh: one cell of each class (one stage,
# two stages) in each library. It is a fixed list, never drawn per commit.
SAMPLE := sky130_fd_sc_hdll__nand2_2 sky130_fd_sc_hdll__buf_8 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_8

# The wire sample that CI checks against fresh ladder runs: cell, layer and
# lengths in um, at the unseen slews of elrig wire. A fixed list.
WIRE_SAMPLE := \
    sky130_fd_sc_hdll__inv_4:met2    sky130_fd_sc_hdll__inv_4:met4 \
    sky130_fd_sc_hd__inv_4:met2      sky130_fd_sc_hd__inv_4:met4 \
    sky130_fd_sc_hdll__nand2_2:met2  sky130_fd_sc_hdll__nand2_2:met4 \
    sky130_fd_sc_hd__nand2_2:met2    sky130_fd_sc_hd__nand2_2:met4 \
    sky130_fd_sc_hdll__buf_8:met5    sky130_fd_sc_hd__buf_8:met5
WIRE_LENGTHS := 1500 6000
WIRE_STUDY   := tclsh scripts/wire_study.tcl

.PHONY: all characterise sample lib map netlists path wire wire-study unit signoff pending reports test clean

all: lib

# Characterisation of every cell: probe, predict and check, then the fitted
# models and their checks written to models/. A miss is left out of the
# library by the library step, so it does not stop the chain here.
characterise:
	@for cell in $(HDLL_CELLS) $(HD_CELLS); do \
	    $(STAGE) "probe $$cell" $(ELRIG) probe -cell $$cell -budget $(BUDGET) -corner $(CORNER) -jobs $(JOBS) || exit 1; \
	    $(STAGE) "predict $$cell" $(ELRIG) predict -cell $$cell -corner $(CORNER) || exit 1; \
	    $(STAGE) "check $$cell" $(ELRIG) check -cell $$cell -unseen $(UNSEEN) -corner $(CORNER) -jobs $(JOBS); \
	    status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	@$(STAGE) "export models" $(MODELS) export $(CORNER) $(HDLL_CELLS) $(HD_CELLS)

# The fixed sample afresh. Its unseen check is a gate here, and the fresh
# fit must agree with the committed model within the interpolation share.
sample:
	@for cell in $(SAMPLE); do \
	    $(STAGE) "probe $$cell" $(ELRIG) probe -cell $$cell -budget $(BUDGET) -corner $(CORNER) -jobs $(JOBS) || exit 1; \
	    $(STAGE) "predict $$cell" $(ELRIG) predict -cell $$cell -corner $(CORNER) || exit 1; \
	    $(STAGE) "check $$cell" $(ELRIG) check -cell $$cell -unseen $(UNSEEN) -corner $(CORNER) -jobs $(JOBS) || exit 1; \
	done
	@$(STAGE) "compare models" $(MODELS) compare $(CORNER) $(SAMPLE)

# Libraries from the committed models: each model is predicted afresh on its
# own grid and written with the arcs that passed its check.
lib:
	@$(STAGE) "import models" $(MODELS) import $(CORNER) $(HDLL_CELLS) $(HD_CELLS)
	@for cell in $(HDLL_CELLS) $(HD_CELLS); do \
	    $(STAGE) "predict $$cell" $(ELRIG) predict -cell $$cell -corner $(CORNER) || exit 1; \
	done
	@$(STAGE) "predict sky130_fd_sc_hdll__nand2_2 on the hd grid" $(ELRIG) predict -cell sky130_fd_sc_hdll__nand2_2 -grid hd -corner $(CORNER)
	@$(STAGE) "library hdll" $(ELRIG) library -library hdll -corner $(CORNER) -cells "$(HDLL_CELLS)"
	@$(STAGE) "library hd" $(ELRIG) library -library hd -corner $(CORNER) -cells "$(HD_CELLS)"

map:
	@$(STAGE) "map hdll" $(ELRIG) map -library hdll -corner $(CORNER)
	@$(STAGE) "map hd" $(ELRIG) map -library hd -corner $(CORNER)

# The committed mapped netlists, renewed from a fresh mapping. signoff holds
# them equal to the build.
netlists: map
	cp build/map/small_design.hdll__$(CORNER).v build/map/small_design.hd__$(CORNER).v netlists/

# The timed path of each library's mapped netlist against ngspice. A miss
# of 10 percent fails.
path:
	@$(STAGE) "path hdll" $(ELRIG) path -library hdll -corner $(CORNER) -jobs $(JOBS)
	@$(STAGE) "path hd" $(ELRIG) path -library hd -corner $(CORNER) -jobs $(JOBS)

# Wire-loaded delays of the sample, predicted from the written libraries and
# the committed wire model, against ladder runs. A miss fails. The last two
# are the planted faults' own commands, run here on the clean build.
wire:
	@for item in $(WIRE_SAMPLE); do \
	    cell=$${item%%:*}; layer=$${item##*:}; \
	    $(STAGE) "wire $$cell $$layer" $(ELRIG) wire -cell $$cell -layer $$layer -lengths "$(WIRE_LENGTHS)" -corner $(CORNER) -jobs $(JOBS) || exit 1; \
	done
	@$(STAGE) "wire fault arc met4" $(ELRIG) wire -cell sky130_fd_sc_hdll__buf_8 -layer met4 -lengths 8000
	@$(STAGE) "wire fault arc met2" $(ELRIG) wire -cell sky130_fd_sc_hdll__inv_4 -layer met2 -lengths 8000

# The wire study: terms fitted per layer on inv_4 and buf_8 ladders, then
# every written cell on every layer at unseen lengths and slews. It runs
# outside CI and rewrites models/wire.
wire-study:
	@$(STAGE) "wire fit" $(WIRE_STUDY) fit $(CORNER) $(JOBS)
	@$(STAGE) "wire check" $(WIRE_STUDY) check $(CORNER) $(JOBS) $(HDLL_CELLS) $(HD_CELLS)

unit:
	@$(STAGE) "unit tests" tclsh tests/all.tcl

signoff:
	@$(STAGE) "signoff hdll" signoff run signoff/elrig_hdll.toml
	@$(STAGE) "signoff hd" signoff run signoff/elrig_hd.toml

pending:
	@$(STAGE) "pending" tclsh scripts/pending.tcl signoff/pending build/lib

# Reports from the built models and checks; they run ngspice for the twin
# hand check, so they stay out of the test chain.
reports:
	tclsh scripts/accuracy_report.tcl $(CORNER) reports/accuracy_$(CORNER).md $(HDLL_CELLS) $(HD_CELLS)
	tclsh scripts/twin_report.tcl $(CORNER) reports/twin_$(CORNER).md sky130_fd_sc_hdll__buf_8 A rise $(HDLL_CELLS)
	tclsh scripts/wire_report.tcl $(CORNER) reports/wire_study_tt.md
	tclsh scripts/path_report.tcl $(CORNER) reports/path_$(CORNER).md

test: clean
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory sample
	@$(MAKE) --no-print-directory lib
	@$(MAKE) --no-print-directory map
	@$(MAKE) --no-print-directory path
	@$(MAKE) --no-print-directory wire
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
