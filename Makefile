# ------------------------------------------------------------------------------
# Makefile: chains elrig stages for the written libraries
# ------------------------------------------------------------------------------
CORNER  ?= tt_025C_1v80
CORNERS ?= tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95
# Corners whose committed models carry the current stamp and whose libraries
# are written
BUILT   := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95
JOBS    ?= auto
BUDGET  ?= 9
UNSEEN  ?= 32
PARALLEL  ?= 4
CELL_JOBS ?= 2
CELLS   ?= inv_4 buf_8 clkbuf_16 nand2_2 a21oi_2 mux2_1
LAYERS  := li1 met1 met2 met3 met4 met5
ELRIG   := bin/elrig
STAGE   := sh scripts/stage.sh
MODELS  := tclsh scripts/models.tcl

HDLL_CELLS := $(addprefix sky130_fd_sc_hdll__,$(CELLS))
HD_CELLS   := $(addprefix sky130_fd_sc_hd__,$(CELLS))

# The sample that CI characterises afresh, as cell:corner: one cell of each
# class (one stage, two stages) in each library, with the stacked hdll
# nand2_2 among them, at the slow corner, where hdll buf_8 also takes the
# cap rule's added places and its resume. hd buf_8 runs at tt because at ss
# its added places and resume alone took 1972 s of one core (make recheck),
# which with its probe would pass the hour of CI on two cores. It is a fixed
# list, never drawn per commit, and the cell that takes longest comes first,
# because two cells run at a time.
SAMPLE := \
    sky130_fd_sc_hd__buf_8:tt_025C_1v80      sky130_fd_sc_hdll__nand2_2:ss_n40C_1v44 \
    sky130_fd_sc_hdll__buf_8:ss_n40C_1v44    sky130_fd_sc_hd__inv_4:ss_n40C_1v44

# The wire sample that CI checks against fresh ladder runs: cell, layer and
# lengths in um, at the unseen slews of elrig wire. A fixed list.
WIRE_SAMPLE := \
    sky130_fd_sc_hdll__inv_4:met2    sky130_fd_sc_hdll__inv_4:met4 \
    sky130_fd_sc_hd__inv_4:met2      sky130_fd_sc_hd__inv_4:met4 \
    sky130_fd_sc_hdll__nand2_2:met2  sky130_fd_sc_hdll__nand2_2:met4 \
    sky130_fd_sc_hd__nand2_2:met2    sky130_fd_sc_hd__nand2_2:met4 \
    sky130_fd_sc_hdll__buf_8:met5    sky130_fd_sc_hd__buf_8:met5
WIRE_LENGTHS := 1500 6000

# The wire sample at the slow and fast corners, against their own wire
# terms: cell, layer and corner.
WIRE_CORNER_SAMPLE := \
    sky130_fd_sc_hd__inv_4:met2:ss_n40C_1v44    sky130_fd_sc_hdll__nand2_2:met4:ss_n40C_1v44 \
    sky130_fd_sc_hd__clkbuf_16:met3:ff_100C_1v95 sky130_fd_sc_hdll__nand2_2:met4:ff_100C_1v95

WIRE_STUDY   := tclsh scripts/wire_study.tcl

.PHONY: all characterise recheck sample lib map netlists path path-long wire wire-study unit layers-check signoff pending reports test clean

all: lib

# Characterisation of every cell at every corner: probe, predict and check,
# then the fitted models and their checks written to models/. Cells run
# PARALLEL at a time with CELL_JOBS ngspice runs each, because the judged
# rounds of one cell leave cores idle between rounds. A miss, or a model whose
# tables cannot be predicted, is left out of the library by the library step,
# so it does not stop the chain here. CORNERS=... narrows it.
characterise:
	@for corner in $(CORNERS); do \
	    printf '%s\n' $(HDLL_CELLS) $(HD_CELLS) | xargs -P $(PARALLEL) -I{} \
	        sh scripts/characterise.sh {} $$corner $(BUDGET) $(UNSEEN) $(CELL_JOBS) || exit 1; \
	    $(STAGE) "export models $$corner" $(MODELS) export $$corner $(HDLL_CELLS) $(HD_CELLS) || exit 1; \
	done

# Committed models checked again from their committed fits with today's
# added places, running only the places their checks have not measured, and
# the cells of the score list with a fresh draw of SCORE_UNSEEN points at
# SCORE_SEED where the model was resumed or has no score. The score is a
# draw, not a gate, but an arc that it finds missing is left out of the
# library. CORNERS=... narrows it.
SCORE_SEED   ?= 3
SCORE_UNSEEN ?= 64
SCORE_CELLS  := buf_8 clkbuf_16 mux2_1
recheck:
	@for corner in $(CORNERS); do \
	    for cell in $(HDLL_CELLS) $(HD_CELLS); do \
	        score=no; \
	        case $$corner in ss_*) score=yes ;; esac; \
	        for name in $(SCORE_CELLS); do \
	            case $$cell in *__$$name) score=yes ;; esac; \
	        done; \
	        echo "$$cell $$corner $$score"; \
	    done | xargs -P $(PARALLEL) -L 1 sh -c \
	        'sh scripts/recheck.sh $$0 $$1 $(UNSEEN) $(CELL_JOBS) $$2 $(SCORE_SEED) $(SCORE_UNSEEN)' || exit 1; \
	done

# The fixed sample afresh. The fresh fit must agree with the committed model
# within the interpolation share, and its unseen check must pass and miss on
# exactly the arcs of the committed check: the misses are left out of the
# libraries and stand on signoff/pending. Two cells run at a time, each with
# JOBS ngspice runs, so that one cell's fitting and its heavy decks, which run
# alone, leave no core idle.
sample:
	@printf '%s\n' $(SAMPLE) | tr ':' ' ' | xargs -P 2 -L 1 sh -c \
	    'sh scripts/characterise.sh $$0 $$1 $(BUDGET) $(UNSEEN) $(JOBS)'
	@for item in $(SAMPLE); do \
	    $(STAGE) "compare $$item" $(MODELS) compare $${item#*:} $${item%:*} || exit 1; \
	done

# Libraries of every corner from the committed models: each model is
# predicted afresh on its own grid and written with the arcs that passed its
# check, two predictions at a time. A model whose text is not the one its
# check judged, garbled or changed, stops the import. A model kept with a
# check of no arc, because its tables could not be predicted, is left out
# and listed by the library step, and the pending check holds it to its
# row. A checked model whose tables fail to predict stops the library step.
lib:
	@for corner in $(BUILT); do \
	    $(STAGE) "import models $$corner" $(MODELS) import $$corner $(HDLL_CELLS) $(HD_CELLS) || exit 1; \
	    printf '%s\n' $(HDLL_CELLS) $(HD_CELLS) | xargs -P 2 -I{} sh -c \
	        "$(STAGE) 'predict {} $$corner' $(ELRIG) predict -cell {} -corner $$corner; [ \$$? -le 1 ] || exit 255" || exit 1; \
	    $(STAGE) "library hdll $$corner" $(ELRIG) library -library hdll -corner $$corner -cells "$(HDLL_CELLS)" || exit 1; \
	    $(STAGE) "library hd $$corner" $(ELRIG) library -library hd -corner $$corner -cells "$(HD_CELLS)" || exit 1; \
	done
	@$(STAGE) "predict sky130_fd_sc_hdll__nand2_2 on the hd grid" $(ELRIG) predict -cell sky130_fd_sc_hdll__nand2_2 -grid hd -corner $(CORNER)

map:
	@$(STAGE) "map hdll" $(ELRIG) map -library hdll -corner $(CORNER)
	@$(STAGE) "map hd" $(ELRIG) map -library hd -corner $(CORNER)

# The committed mapped netlists, renewed from a fresh mapping. signoff holds
# them equal to the build.
netlists: map
	cp build/map/small_design.hdll__$(CORNER).v build/map/small_design.hd__$(CORNER).v netlists/

# Timed paths of the mapped small design and of the gate chain in each
# library against ngspice, and of the one-cell cases at every corner and
# at each port transition (ps), two runs at a time with one ngspice run
# each. A miss of 10 percent on any path fails.
CASES       := select fanout8 fanout1 nand2a
TRANSITIONS := 30 100 800
path:
	@for design in small_design chain; do \
	    for library in hdll hd; do \
	        $(STAGE) "path $$design $$library" $(ELRIG) path -library $$library -design $$design -corner $(CORNER) -jobs $(JOBS) || exit 1; \
	    done; \
	done
	@for corner in $(BUILT); do \
	    for design in $(CASES); do \
	        for library in hdll hd; do \
	            for transition in $(TRANSITIONS); do \
	                echo "$$design $$library $$corner $$transition"; \
	            done; \
	        done; \
	    done; \
	done | xargs -P 2 -L 1 sh -c \
	    '$(STAGE) "path $$0 $$1 $$2 $$3 ps" $(ELRIG) path -library $$1 -design $$0 -corner $$2 -transition $$3 -jobs 1'

# Wire-loaded delays of the sample, predicted from the written libraries and
# the committed wire model, against ladder runs. A miss fails. The last three
# are the planted faults' own commands, run here on the clean build.
wire:
	@for item in $(WIRE_SAMPLE); do \
	    cell=$${item%%:*}; layer=$${item##*:}; \
	    $(STAGE) "wire $$cell $$layer" $(ELRIG) wire -cell $$cell -layer $$layer -lengths "$(WIRE_LENGTHS)" -corner $(CORNER) -jobs $(JOBS) || exit 1; \
	done
	@for item in $(WIRE_CORNER_SAMPLE); do \
	    cell=$${item%%:*}; rest=$${item#*:}; layer=$${rest%%:*}; corner=$${rest#*:}; \
	    $(STAGE) "wire $$cell $$layer $$corner" $(ELRIG) wire -cell $$cell -layer $$layer -lengths "$(WIRE_LENGTHS)" -corner $$corner -jobs $(JOBS) || exit 1; \
	done
	@$(STAGE) "wire fault arc met4" $(ELRIG) wire -cell sky130_fd_sc_hdll__buf_8 -layer met4 -lengths 8000
	@$(STAGE) "wire fault arc met2" $(ELRIG) wire -cell sky130_fd_sc_hdll__inv_4 -layer met2 -lengths 8000
	@$(STAGE) "wire fault arc met5" $(ELRIG) wire -cell sky130_fd_sc_hd__mux2_1 -layer met5 -lengths 2000

# The wire study: terms fitted per layer on inv_4 and buf_8 ladders, then
# every written cell on every layer at unseen lengths and slews. It runs
# outside CI and rewrites models/wire.
# The small design at four times the fanout lengths, for the report. It runs
# outside CI.
path-long:
	@$(STAGE) "path small_design hd, four times the lengths" $(ELRIG) path -library hd -design small_design -corner $(CORNER) -fanout "1 480 2 1040 4 2080" -jobs $(JOBS)

wire-study:
	@$(STAGE) "wire fit" $(WIRE_STUDY) fit $(CORNER) $(JOBS)
	@$(STAGE) "wire check" $(WIRE_STUDY) check $(CORNER) $(JOBS) $(HDLL_CELLS) $(HD_CELLS)

unit:
	@$(STAGE) "unit tests" sh scripts/unit.sh

# Each layer's c_ground and c_couple against Magic's extraction of three
# parallel lines; a layer more than 2 percent off is refused and fails.
layers-check:
	@for layer in $(LAYERS); do \
	    $(STAGE) "extract $$layer" $(ELRIG) extract -layer $$layer || exit 1; \
	done

signoff:
	@$(STAGE) "signoff hdll" signoff run signoff/elrig_hdll.toml
	@$(STAGE) "signoff hd" signoff run signoff/elrig_hd.toml

pending:
	@$(STAGE) "pending" tclsh scripts/pending.tcl signoff/pending build/lib

# Reports from the built models and checks; they run ngspice for the twin
# hand check, so they stay out of the test chain.
reports:
	for corner in $(BUILT); do \
	    tclsh scripts/accuracy_report.tcl $$corner reports/accuracy_$$corner.md $(HDLL_CELLS) $(HD_CELLS) || exit 1; \
	done
	tclsh scripts/twin_report.tcl $(CORNER) reports/twin_$(CORNER).md sky130_fd_sc_hdll__buf_8 A rise $(HDLL_CELLS)
	for corner in $(BUILT); do \
	    tclsh scripts/wire_report.tcl $$corner reports/wire_study_$$corner.md || exit 1; \
	done
	tclsh scripts/path_report.tcl $(CORNER) reports/path_$(CORNER).md

test: clean
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory layers-check
	@$(MAKE) --no-print-directory sample
	@$(MAKE) --no-print-directory lib
	@$(MAKE) --no-print-directory map
	@$(MAKE) --no-print-directory path
	@$(MAKE) --no-print-directory wire
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
