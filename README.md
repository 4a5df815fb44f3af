# Elrig

Elrig predicts NLDM delay and transition tables for sky130_fd_sc_hdll cells and their
sky130_fd_sc_hd twins from a small, counted number of ngspice points per timing arc, and writes
them as Liberty libraries that OpenSTA and Yosys read. It is a Tcl 8.6 package with its own
numerics. Every number in a written library comes from the project's own ngspice runs on the kit's
transistor netlists.

## 1. Set-up

Elrig runs from the clone with no build step: `bin/elrig` and the scripts load the package from
lib/. A machine needs the kit under PDK_ROOT and the tools below on PATH.

The kit is read from these folders under `$PDK_ROOT`.

| folder under PDK_ROOT | files read |
|---|---|
| sky130A/libs.tech | combined/sky130.lib.spice (the transistor models), ngspice/spinit (the start-up lines of every run), magic/sky130A.tech and magic/sky130A.magicrc (the layer record and Magic's extraction) |
| sky130A/libs.ref/sky130_fd_sc_hd | spice/, lef/, verilog/ and lib/ of the hd cells, and techlef/sky130_fd_sc_hd__nom.tlef (the widths and spacings of the layer record) |
| sky130_fd_sc_hdll | cdl/, lef/, verilog/ and nldm/ (gzipped Liberty) of the hdll cells |

FLOW_HOME is optional. Where it names the flow folder of OpenROAD-flow-scripts, `layers` prints
the set_layer_rc values of platforms/sky130hd/setRC.tcl beside the record, for comparison only.

The tools below must be on PATH. They come with the machine and are not installed by the project.
The versions are those of the machine the project runs on. The ngspice version line (ngspice-45)
is part of every model's stamp, so another ngspice release refuses every committed model (section
3).

| tool | version | used for |
|---|---|---|
| tclsh with tcllib | Tcl 8.6.16, tcllib 2.0 | the package (sha256), the unit tests (tcltest) and the reports (json) |
| GNU make and patch | make 4.4.1, patch 2.8 | the Makefile, and the planted faults of section 5, which are patches |
| ngspice | 45 | every simulation, batch mode, one thread per run |
| Magic (`magic`) | 8.3.629 | the second extraction of each layer's capacitance, batch mode with no display |
| Yosys (`yosys`) | 0.69 | `map` |
| OpenSTA (`sta`) | 3.1.0 | `path`, and the unit test of `wireload` |
| OpenROAD (`openroad`) | 26Q2 | the unit test that reads the output of `layers -format openroad` |
| `signoff` | | the project's sign-off (section 5) |

Two commands do the work on a fresh machine.

| command | does |
|---|---|
| `make characterise` | the main job: probes, predicts and checks every cell of both libraries at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 (`CORNERS=...` narrows it), PARALLEL cells at a time with CELL_JOBS ngspice runs each (4 and 2 by default), and writes each fitted model with its unseen check to models/CELL/CORNER.dict |
| `make test` | the tests: unit tests; each layer's capacitance against Magic's extraction; a fixed sample of four cells characterised afresh (hd buf_8 at tt_025C_1v80, hdll nand2_2, hdll buf_8 and hd inv_4 at ss_n40C_1v44) and held to the committed models and to the verdicts of their unseen checks; both libraries written from the committed models; the small design mapped by Yosys with each; the timed paths of the small design and of a gate chain, and of the one-cell cases at every corner at port transitions of 30, 100 and 800 ps, held to ngspice; the wire sample against fresh ladder runs; `signoff run` on both configurations with the planted faults; and the pending list printed and held to its rules |

CI runs `make test` through `bash .ci/run`. It installs tcl, tcllib, make and patch through
apt-get where they are missing, stops with one line when ngspice, magic, sta, yosys, openroad or
signoff is not on PATH or PDK_ROOT does not hold sky130A, and runs `make test` with an empty HOME, printing
the time of each stage. `JOBS=N` sets the number of ngspice runs at once (default: the core
count). Characterising every cell takes hours of processor time, more than CI has on two cores, so
CI characterises the sample afresh and writes every library from the committed models. The runs
behind the committed models, the wire studies and the CI times are given in section 7.

In a fresh clone, `make lib` comes first: it reads the committed models into build/ and writes
every library from them in about two minutes, so that the commands of section 2 that need a model
run without a probe. The targets of the Makefile besides the two above are these.

| target | does |
|---|---|
| `make lib` | build/lib/CORNER/elrig_hdll__CORNER.lib and elrig_hd__CORNER.lib for every corner from the committed models alone; a model whose stamp differs from the current settings, or that is not the model its check judged (section 2), stops it with the model's path |
| `make recheck` | checks every committed model again from its committed fit with the seed of its check and the added places of section 3, running only the places that the committed check has not measured (`check -reuse yes`), as `make characterise` would check it (a miss of a model not yet resumed is resumed and checked with seed 2), and draws the fresh-seed score (`-unseen 64 -seed 3`) on a resumed model or one without a score, of every cell at ss_n40C_1v44 and of buf_8, clkbuf_16 and mux2_1 at the other corners; an arc that the score finds missing is left out of the library like a miss of its check |
| `make wire-study CORNER=C` | fits the wire terms at a corner on inv_4, buf_8 and clkbuf_16 of both libraries and checks every written cell on met1 to met5 at 0.5 to 8 mm and unseen slews |
| `make layers-check` | `elrig extract` on li1 to met5, about one second of Magic per layer; fails when a layer is refused |
| `make map`, `make path`, `make wire` | the stages of `make test` of those names; `CORNER=C` sets the corner of map and path (tt_025C_1v80 by default) |
| `make signoff`, `make pending` | `signoff run` on both configurations, and the pending list held to its rules |
| `make reports` | the accuracy, twin, wire study and path reports of section 6 |

## 2. Commands

Each command is a Tcl procedure in namespace `elrig` and also runs as `bin/elrig NAME OPTIONS`.
The result goes to standard output and progress to standard error. Progress is one line per batch
of ngspice decks, naming the cell or path and the count of decks answered from the cache, and for
probe, resume and check one line per judged round and per stop of each branch. `bin/elrig` with no
arguments prints the usage of every command on standard error and exits with status 2. `bin/elrig
help` prints the same on standard output, and `bin/elrig NAME -help` the usage of one command.

The commands and their results are these.

| command | result |
|---|---|
| `probe -cell CELL` | side-state scan, the starting points and judged rounds of 8 points up to 65 per branch; prints d0, ks, Rd and ksc per arc and edge with each branch's points, rounds and reason to stop |
| `predict -cell CELL` | tables on the kit's index grid of either twin, with loads beyond its last entry out to 8 mm of the heaviest metal layer and the largest input pin (2493 fF) and inserted points; refuses entries outside the trained box, which is the union of both twins' grids; every arc of the tables carries the digest of the model that made it |
| `resume -cell CELL` | after a check that missed: its points judge and then train the branches of the arcs it missed, and the judged rounds go on; a model is resumed once, and `make characterise` then checks it again with seed 2. With `-edge yes`, a resumed model whose check still misses is trained once more near the slow-input edge of the arcs it missed: places a sixteenth and a thirty-second of the slew span inside that edge, eight loads each spread over the load span, on a log scale, each kept only while every unseen point of the check stays unseen; they judge the surfaces fitted without them, then train, and the rounds go on. scripts/edge.sh then checks it with the same seed, so the same check judges it again and no new draw is made, and draws the score again with its own seed |
| `check -cell CELL` | fresh ngspice at unseen points, one to a stratum of 4 slew bands by N / 4 load bands of the written box, against the written table; also at the added places of section 3; error histogram; exit 1 over 5 percent or 2 ps. The first line names the grid checked. Tables with no digest or the digest of another model than the one in build/model are refused before any run, and the check records the digest of the model it judged. With `-score yes` it is a fresh-seed score, kept apart from the check, with no added places. With `-reuse yes` it takes the measured points of the check in build/check that judged the same model with the same seed and count, and runs only the places that check has not measured |
| `library -library hdll\|hd -cells {...}` | writes the arcs that passed check and lists the ones left out, each with its reason; an arc is written with the slowest side state of its sense, and a non-unate arc (mux2_1 S) as a positive_unate and a negative_unate timing group on one grid, which check judges each against the runs of its own sense; refuses a check or tables of another model than the one in build/model. Without -out it refuses to replace the corner's written library when -cells leaves out a cell that the library holds, and names the cells |
| `twin CELL` | d0, ks, Rd and ksc of the hdll cell beside its hd twin with their ratio, per arc and edge, at one reference point common to both |
| `map -library hdll\|hd` | Yosys maps the design (a 4-bit adder and a 4-to-1 multiplexer by default) with the written library; exit 1 on an error, a warning or an unmapped cell |
| `path -library hdll\|hd` | OpenSTA times the design with the written library and the layer's wire_load; for every endpoint the longest path that an input vector carries is run in ngspice on the whole netlist, each net a balanced tree of ladders, and again in OpenSTA from the same trees as SPEF; prints each stage side by side; exit 1 when any path delay of the wire load model is more than 10 percent from ngspice. small_design is the Yosys-mapped netlist of the build; chain is tests/cases/chain.v, taken with each cell's twin for hdll. The one-cell cases select (inv_4 into mux2_1 S, one inv_4 receiver), fanout8 (inv_4 into nand2_2 A, eight inv_4 receivers) fanout1 (inv_4 into a21oi_2 B1 with A1 held at 1 and A2 at 0, one inv_4 receiver) and nand2a (inv_4 into nand2_2 A with B held at 1, one inv_4 receiver) time, for each edge of the cell's pin (u2/S, u2/Y, u2/B1, u2/A) and each endpoint edge, the longest carried path, on 1 to 8 um of met3 with open receiver outputs; they need only their timed pin's arc of that cell. A held input stands at its level in ngspice; OpenSTA takes it by set_case_analysis and disables the arcs of its sinks, because with set_case_analysis alone OpenSTA 3.1.0 still merges their slews at the cell's output. `make path` runs the one-cell cases at every corner at port transitions of 30, 100 and 800 ps (`-transition`), two runs at a time. A drawn netlist such as chain that names a cell or arc on the library's list of misses cannot be timed as drawn: it fails unless it stands on signoff/pending as elrig:case:DESIGN/LIB/CORNER, when it is reported as not timed, and a row for a design that can be timed fails. The mapped design is always run. A path through an arc that the library leaves out is not timed; at tt_025C_1v80 every path of small_design is timed in both libraries. |
| `layers -kit sky130A` | li1 to met5 sheet resistance, width, spacing, r and c per um, each with its source line in the Magic tech file or the technology LEF; the fringe is given as the neighbours at minimum spacing shield it, beside the unshielded value. With `-format openroad -out FILE`, FILE holds one `set_layer_rc` line per layer with r at minimum width and c_total in kohm/um and pF/um, each after comments that name its source lines; OpenROAD takes these values in the units of the first Liberty library read, and the file stops with an error in a session whose units are not kohm, pF and um |
| `extract -layer L` | Magic extracts three parallel lines of the layer at minimum width and spacing, 100 and 1000 um long, with the kit's tech file; the middle line's capacitance to substrate and to each neighbour per um (the difference of the two lengths over 900 um) beside the record's c_area + c_fringe and c_couple / 2; exit 1 when either is more than 2 percent off, which refuses the layer |
| `wireload -layer L -fanout {F LENGTH ...} -out FILE` | a Liberty file holding wire_load("elrig_L") from the layer record, in the units of the chosen library; refused for li1 and for a withheld layer |
| `wire -cell CELL -layer L -lengths {...}` | far-end delay and transition of every arc and output edge predicted from the written library and the committed wire model, beside ladder runs, as a share of max(5 percent, 2 ps); exit 1 on a miss, and a withheld layer is refused with its reason |

The options of every command are these. A corner C is one of tt_025C_1v80, ss_n40C_1v44 and
ff_100C_1v95, and a layer corner one of nom, min and max (the nominal extract style of the tech
file and its lrlc and hrhc variants). `-jobs` is the number of ngspice runs at once, auto for the
core count or 1 to 256.

| command | option | default | values |
|---|---|---|---|
| probe | -cell | required | a cell of either library |
| probe | -budget | 9 | starting points per branch, from 8 (the parameters of the largest surface form) to 65 (the cap) |
| probe | -corner | tt_025C_1v80 | C |
| probe | -jobs | auto | auto, 1 to 256 |
| probe | -seed | 1 | seed of the starting points and the rounds' draws, 1 to 2147483647 |
| predict | -cell | required | a probed cell |
| predict | -grid | the cell's own library | hdll, hd: whose index grid the tables take |
| predict | -corner | tt_025C_1v80 | C |
| resume | -cell | required | a cell whose check missed |
| resume | -corner | tt_025C_1v80 | C |
| resume | -jobs | auto | auto, 1 to 256 |
| resume | -edge | no | no, yes: train a resumed model near its slow edge |
| check | -cell | required | a predicted cell |
| check | -unseen | 16 | unseen points per arc, a multiple of 4 from 16 to 200 |
| check | -corner | tt_025C_1v80 | C |
| check | -seed | 1 | seed of the unseen draw, 1 to 2147483647 |
| check | -grid | the grid of the tables that predict wrote, the cell's own library when both or neither are written | hdll, hd: whose tables are checked |
| check | -jobs | auto | auto, 1 to 256 |
| check | -score | no | no, yes |
| check | -reuse | no | no, yes (not with -score yes) |
| library | -library | required | hdll, hd |
| library | -cells | required | a list of cells of that library |
| library | -corner | tt_025C_1v80 | C |
| library | -out | build/lib/C/elrig_LIB__C.lib | a file in a folder that exists |
| twin | -cell, or the first word | required | an hdll or hd cell; both twins are compared |
| twin | -corner | tt_025C_1v80 | C |
| map | -library | required | hdll, hd |
| map | -corner | tt_025C_1v80 | C |
| map | -liberty | build/lib/C/elrig_LIB__C.lib | a Liberty file |
| map | -design | tests/cases/small_design.v | a Verilog file |
| map | -top | small_design | the top module |
| map | -out | build/map/TOP.LIB__C.v | the mapped netlist |
| path | -library | required | hdll, hd |
| path | -design | small_design | small_design, chain, select, fanout8, fanout1, nand2a |
| path | -corner | tt_025C_1v80 | C |
| path | -layer | met2 (met3 for the one-cell cases) | met1 to met5 |
| path | -fanout | {1 120 2 260 4 520} ({1 1 2 2} for the one-cell cases) | fanout and length in um pairs, two or more, both increasing |
| path | -transition | 100 | the input ports' transition in ps, a positive number |
| path | -jobs | auto | auto, 1 to 256 |
| layers | -kit | required | sky130A |
| layers | -corner | nom | nom, min, max |
| layers | -format | table | table, openroad |
| layers | -out | standard output | a file in a folder that exists |
| extract | -layer | required | li1, met1 to met5 |
| extract | -kit | sky130A | sky130A |
| extract | -corner | nom | nom, min, max |
| wireload | -layer | required | met1 to met5 with a wire model at -lib_corner |
| wireload | -fanout | required | fanout and length in um pairs, two or more, both increasing |
| wireload | -out | required | a file in a folder that exists |
| wireload | -corner | nom | nom, min, max: the layer record |
| wireload | -library | hdll | hdll, hd: whose units the file repeats |
| wireload | -lib_corner | tt_025C_1v80 | C: the corner of those units and of the wire model |
| wire | -cell | required | a cell of either library with a written library |
| wire | -layer | required | met1 to met5 |
| wire | -lengths | required | wire lengths in um, positive |
| wire | -slews | {35 430} | input slews in ps, positive |
| wire | -corner | tt_025C_1v80 | C |
| wire | -jobs | auto | auto, 1 to 256 |

A list option (-cells, -fanout, -lengths, -slews) is one word to the command. From the shell it
may be given in quotes (`-lengths "2500 5000"`) or in braces (`-lengths {2500 5000}`), which the
shell splits into words and the command joins back, so that both read alike.

The exit status gives the outcome.

| status | outcome |
|---|---|
| 0 | the command ran, and every figure that it judges is within its bound |
| 1 | a miss of check, path, wire, extract or map, or a failed run: a model, tables or library that are missing or refused, a garbled input, a failed ngspice, Magic, Yosys or OpenSTA run, or a file that cannot be written |
| 2 | a usage error, found before any run: an unknown command, option, cell, corner or layer, an option with no value or given twice, a malformed value, or an -out file in a folder that does not exist or cannot be written |

An error is one line on standard error after `elrig NAME:`, naming the bad value or file and, where
one exists, the command that works at the corner asked for (`make lib` where a committed model or
written library is missing). An error that the package did not foresee prints one line as well and
keeps its Tcl trace in build/trace/NAME.PID.txt.

Tables, checks and committed models are bound to the model text by its SHA-256 digest, so that a
verdict never stands for a model it did not judge. A committed model (models/CELL/CORNER.dict)
holds the model, its check and any fresh-seed score, and the check and the score carry the digest.
scripts/models.tcl moves committed models between models/ and build/ as `tclsh scripts/models.tcl
COMMAND CORNER CELL ...`, with the commands below. import, compare and seed refuse a model whose
check holds no digest or the digest of other text, naming the file, so that a model changed in one
coefficient or garbled stops `make lib`, `make sample` and `make recheck`.

| command | does |
|---|---|
| export | writes build/model and the check that judged it in build/check to models/; a model whose tables cannot be predicted is kept with a check of no arc that gives the reason |
| import | writes the committed model, check and score into build/ (`make lib`, `make recheck`) |
| compare | holds the fresh model in build/model to the committed one at every entry of its own grid, within 1 percent or 0.4 ps, and the fresh check to the committed verdict of every arc (`make sample`) |
| seed | prints the seed of the committed check (`make recheck`) |
| places | adds the place of each round's worst point to a model made before rounds recorded it, by the replay of section 3; refused for a check that is bound to its model, as the places change the model text |
| bind | binds a committed check made before checks recorded a digest to its model by replaying the check's table values exactly: the model's tables are predicted afresh, every table value that the check recorded must come back unchanged, and the digest and the count of values replayed are added to the check, with the model text left as it was |
| recap | measures the pin capacitance of a committed model again with today's pincap deck, when its stamp is today's in every setting but the digest of pincap.sp; only the capacitance, the stamp and the digest of the model in its check and any score change, and a garbled or unbound model is refused |
| rejudge | judges a committed check and score again from their own ngspice points against the tables that the model now predicts, and rewrites the verdicts that change; a verdict of an arc whose tables are written as before must come back exactly, else the model is refused |
| restamp | gives a model stamped before stamps by kind the stamp of its kind (section 3), and takes `wire` for the corner's wire model; only the stamp and the digest of the model in a bound check and score change, and a check bound to other text is refused |

## 3. Flow

Each stage writes a plain Tcl dict under build/ that the next stage reads.

| stage | writes |
|---|---|
| probe | build/model/CELL/CORNER.dict (surfaces, training points, rounds, pin capacitance and the stamp of the settings) |
| models | models/CELL/CORNER.dict, the model, its check and any fresh-seed score as committed (`make characterise`, `make recheck`); read back into build/ by `make lib`, which refuses a model whose stamp differs from the current settings |
| predict | build/model/CELL/CORNER.GRID.tables |
| check | build/check/CELL/CORNER.GRID.dict |
| library | build/lib/CORNER/elrig_LIB__CORNER.lib and its .misses list |
| map | build/map/small_design.LIB__CORNER.v and the Yosys log under build/map/run; `make netlists` copies the netlists to netlists/, where they are committed and held equal to the build by signoff |
| path | build/path/LIB__CORNER/: the wire_load file, the OpenSTA scripts and logs, the SPEF and result.dict |
| twin | build/twin/CELL.CORNER.dict |
| extract | build/extract/CORNER/LAYER/: the Magic script, its log and lines_100.ext and lines_1000.ext |
| wire study | models/wire/CORNER.dict (the ideal-line curve and per layer and edge the kappa and sigma coefficients, or the reason a layer is withheld), and build/study/wire_fit and wire_check dicts (`make wire-study`) |

ngspice decks are rendered from templates/arc.sp, templates/pincap.sp, templates/ladder.sp and
templates/path.sp. Every measured edge starts from the DC state of its own input vector: an arc
or ladder point is two instances, one whose input rises and one whose input falls, and each
output must sit within 1 percent of its rail before its edge and at the end of the run. Only the
pin capacitance deck keeps a rise, hold and fall pulse: each edge's capacitance is the charge
that the pin draws from the start of the edge until the later of two crossings, the input's delay
threshold and the cell output's, over the input's swing by then, at the middle slew of the pin's
grid (122 ps at tt_025C_1v80 and ff_100C_1v95, 224 ps at ss_n40C_1v44) and the grid's lightest
load. The second crossing counts the Miller charge of a lightly loaded receiver's own switching,
which often comes after the input's threshold: hdll inv_4 A crosses at 0.75 of the rising ramp and
0.95 of the falling one at ss_n40C_1v44, and at 0.63 and 0.76 at tt_025C_1v80. That charge slows
the tail of a real edge, which the ramp-characterised tables do not see. The middle slew was
chosen on the 72 one-cell runs of `make path`, which are therefore not held out. The small design
and the chain were not used to choose it. Ladder decks run at reltol 1e-4 and the others at ngspice's default of 1e-3. Every run reads the kit's libs.tech/ngspice/spinit followed
by the project's own lines (one thread, plain measure output).

A ladder is the driver cell, the wire in pi sections of at most 100 um built from the tech file's
components (sheet, width, space, area, perimeter and sidewall capacitance and the sidehalo), with
the perimeter capacitance as the neighbours shield it, coupling to two quiet neighbour lines at
ground, and an inv_4 receiver of the same library. Results are cached in build/cache by the
SHA-256 of the deck text, the start-up settings, the ngspice version line and the model library's
size and time of change. Internal units are ps, fF and kohm. The Liberty writer converts to the
library's ns and pF.

Each branch of an arc is trained in judged rounds of 8 points, each round scored before its
points train, and stops when two rounds running are within the model's share of the bound or when
a further round would pass 65 points. The fit has the fewest points near the edges of the box,
where a slow input into almost no load is loosest, so every arc is written only when its table
also holds at added places: the four corners and every off-grid midpoint of the written grid on
the four edges of the written box, less any that the unseen rule refuses. A branch that stopped at
the cap never showed its surface within the share, so its arc adds the midpoints of the grid cell
around the worst point of each of its last two judged rounds. The points of the added places judge and never train, so a resume leaves
them unseen for the next check. A model made before rounds recorded their worst point had it
added by `tclsh scripts/models.tcl places`, which replays the rounds on the model's own points
and must reproduce every recorded round error.

A committed model carries a stamp of the settings that made it: the digests of the start-up
settings, of the deck templates that make its kind of model and of the model library's top file,
the stimulus rule, the reltol of the deck kinds that make it and the ngspice version line. The
kinds of model and what their stamps hold are these.

| kind | file | templates | reltol of the deck kinds |
|---|---|---|---|
| cell | models/CELL/CORNER.dict | arc.sp, pincap.sp | arc, pincap |
| wire | models/wire/CORNER.dict | ladder.sp | ladder, ideal (the ideal-line deck of the wire fit, which has no template) |

A change of a template or of a deck kind's reltol refuses the models of the kinds that hold it,
and a change of any other setting refuses every committed model and wire model, until `make characterise` and `make
wire-study` make them again. path.sp makes no model and is in no stamp, and a new kind of
model adds its own templates without refusing the others. Models stamped before stamps by kind
hold one digest of all four templates. `tclsh scripts/models.tcl restamp CORNER NAME ...` (NAME a
cell or `wire`) gives such a model the stamp of its kind when its old stamp is exactly the one that
the old rule gives today, and refuses any other with its path.

## 4. Tests

`make unit` runs the tcltest files in tests/ through scripts/unit.sh, which runs tests/stimulus.test (one deck of about three minutes), tests/cap.test and tests/handcheck.test beside the other files. Inputs written by the project are in tests/cases. tests/r37.test runs the places where four arcs once missed, one deck each, and requires each arc written and holding there; a miss passes only while its arc stands on signoff/pending, and prints as a listed miss.

## 5. Sign-off

`signoff` is the sign-off tool this project needs. It is configured in signoff/elrig_hdll.toml and
signoff/elrig_hd.toml (kind models) and run whole by `make signoff`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
signoff/pending, which lists every cell, corner, arc, command and fault not built yet, and every
arc whose model misses with its measured error. No release is made while signoff/pending holds
a row, even when the last line of `signoff run` is `SIGNOFF PASS`. It holds rows today (a review
finding, the layers withheld at ff_100C_1v95 and the items of the next release), so the written
libraries are not a release.

Three planted faults are `[[fault]]` entries. Each is a patch in tests/faults/ that says in its
first lines that it is a deliberate test bug, and each moves only the prediction, never the
reference ladders, which are built from the tech file's components and the kit's netlists.

| fault | configuration | patch | caught by |
|---|---|---|---|
| met1's sheet resistance used for met4 | signoff/elrig_hdll.toml | derived r of met4 | `elrig wire` on 8 mm of met4 with hdll buf_8 |
| coupling capacitance dropped from c_total | signoff/elrig_hdll.toml | derived c_total | `elrig wire` on 8 mm of met2 with hdll inv_4 |
| hdll drive resistance written under the hd twin | signoff/elrig_hd.toml | Rd of each hd arc in the model lookup before the written tables | `elrig wire` on 2 mm of met5 with hd mux2_1, whose A1 rise arc was chosen from section 4 of the twin comparison of the current models |

`make wire` runs the three commands on the clean build, where they must pass.

## 6. Reports

| report | contents |
|---|---|
| reports/form_study_tt.md | the choice of surface form on full 13 by 13 sweeps, generated at commit ac62244, before the judged rounds replaced the adaptive fit that its section 4 describes |
| reports/accuracy_CORNER.md | per corner: worst and median error at unseen points per arc and edge, the runs per arc by kind beside a 7 by 7 sweep, and the kit median per library from signoff, made by `make reports` |
| reports/cap_rule.md | per corner and arc: the branches stopped at the cap, the runs of each model before and after `make recheck`, the check's worst at its stratified and added places, the seed-3 score and the verdict, made by `tclsh scripts/cap_report.tcl 381c12c reports/cap_rule.md` |
| reports/twin_tt_025C_1v80.md | the twin terms of all six cells, a hand check of one ratio and the twins' wire-loaded rise delays that choose the twin fault's arc, made by `make reports` |
| reports/wire_study_CORNER.md | per corner: the wire terms per layer, their errors at unseen lengths and slews for every written cell, the delay-per-doubling ratio, the wire hand checks and the r and c of the tech file's min and max blocks with the delay each gives, made by `make reports` after `make wire-study` |
| reports/path_tt_025C_1v80.md | the timed paths of both designs in both libraries, each stage beside ngspice and the SPEF figure, the longer-wire run, the one-cell cases at every corner and the hand checks of one net and one stage, made by `make reports` after `make path path-long` |
| reports/layers.md | the layer table with sources, the record against Magic's extraction per layer and a hand check of met1's shielded c_ground, made by scripts/layers_report.tcl |
| libs/ | the libraries written at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, which signoff holds equal to the build, and wl_met2.lib, the output of the `wireload` command that its header names (not held to the build by any check) |
| netlists/ | the small design mapped with each library at tt_025C_1v80 |

## 7. Runs

The committed models come from these runs, each by `make characterise` (probe, predict, check with
seed 1, and for a cell whose check missed, resume and check with seed 2):

| corner | commit | how | result |
|---|---|---|---|
| tt_025C_1v80 | aca8adf | `make characterise CORNERS=tt_025C_1v80`, 41.8 minutes on 8 cores, 134.7 minutes of processor time; decks of an interrupted run at 65d57e9 (about 12 minutes) were answered from the cache, which is keyed by deck text | all 22 arcs of the 12 cells pass; 3 cells resumed (hdll nand2_2, hd nand2_2, hd mux2_1) |
| ss_n40C_1v44 | b6386d9 | `make characterise CORNERS=ss_n40C_1v44`, 113.5 minutes on 8 cores shared with the ff run, 281.6 minutes of processor time | all 22 arcs pass; 2 cells resumed (hd a21oi_2, hd mux2_1) |
| ff_100C_1v95 | b6386d9 | `make characterise CORNERS=ff_100C_1v95`, 92.7 minutes beside the ss run, 208.0 minutes of processor time | all 22 arcs pass; 4 cells resumed (hdll nand2_2, hd inv_4, hd clkbuf_16, hd nand2_2) |

Every committed model was then checked again under the rule of section 3 (corners and edge
midpoints of every arc's written box) by `make recheck` and scripts/recheck.sh with the rule of
8429bdf, on the models whose pin capacitance `scripts/models.tcl recap` had measured again
(4d28b3d), each with the seed of its committed check and running only the places that check had
not measured. ff_100C_1v95 ran first (four cells at a time of two ngspice runs each, after hdll
buf_8 alone), then tt_025C_1v80 and ss_n40C_1v44 in 36.3 minutes of wall time on 8 cores. Stage
times summed to 1306 s at ff, 2348 s at tt and 2764 s at ss. Seven models missed with seed 1 and
were resumed and checked with seed 2, with a fresh score where the cell takes one (hdll buf_8,
hdll mux2_1 and hd a21oi_2 at ff, hdll mux2_1 and hd buf_8 at tt, hdll clkbuf_16 and hd
clkbuf_16 at ss). The arcs that still miss, or that the score finds over the bound, are left
out, and each stands on signoff/pending with its error. A cell with a left-out arc stays in the
library, so Yosys can map to it and OpenSTA reports no path through that pin.

| corner | left out | written |
|---|---|---|
| tt_025C_1v80 | hdll clkbuf_16 A (1.388, fall_transition at 1500 ps and 157 fF) | 21 of 22 |
| ss_n40C_1v44 | hd buf_8 A (1.147), hdll mux2_1 A0 (1.096) and A1 (1.269), each at the added places | 19 of 22 |
| ff_100C_1v95 | hd buf_8 A (2.012), hd nand2_2 B (1.018), each at the added places | 20 of 22 |

Four models that had been resumed and still missed only near the slow-input edge of one arc's box
were then trained once more there by `sh scripts/edge.sh CELL CORNER 32 JOBS SCORE 3 64` with the
rule of 264eeab (`resume -edge yes`, section 2), after the recap below, and checked again with
seed 2, the seed of their committed checks, with the score drawn again with seed 3 where the cell
takes one. Four ran at a time on 8 cores, each with two ngspice runs (clkbuf_16 with four). Each
figure is the worst share of the bound:

| model | arc, before | check after: unseen, added places | score (seed 3), worst arc | stage times (s): edge, check, score |
|---|---|---|---|---|
| hd mux2_1 at tt_025C_1v80 | S, 1.493 at the added places | 0.424, 0.608 | 0.470 (A1) | 155, 806, 621 |
| hd mux2_1 at ff_100C_1v95 | S, 1.098 at the added places | 0.526, 0.558 | 0.513 (S) | 195, 814, 574 |
| hdll clkbuf_16 at ss_n40C_1v44 | A, 1.021 at the added places | 0.698, 0.909 | 0.706 | 48, 91, 64 |
| hd a21oi_2 at ff_100C_1v95 | A2, 1.063 at the added places | 0.316, 0.623 | none taken | 95, 663, - |

The other arcs of these models were not trained, and their verdicts stand as before.

The pin capacitance of all 44 committed models (every model of the table above and the
inverter family) was then measured again under the rule of section 3 by `tclsh scripts/models.tcl
recap CORNER CELL...`, one deck per model; only the capacitance, the stamp and the digests changed.

reports/cap_rule.md holds the cap stops and runs per arc of the earlier recheck under the cap
rule alone (d90457e).

The inverter family of the next release (inv_1, inv_2, inv_8 and inv_16 of both libraries) has
models at tt_025C_1v80 only, from `make characterise CORNERS=tt_025C_1v80 CELLS="inv_1 inv_2 inv_8
inv_16"` at commit 9082b96 (18.3 minutes on 6 cores beside other runs, 48.9 minutes of processor
time), checked again by scripts/recheck.sh under the rule of section 3 (7.1 minutes on 8 cores).
hdll inv_1 and inv_2 and hd inv_2 missed at the added places with seed 1 and were resumed; hd inv_2
still misses with seed 2 (1.407 at the added places, cell_fall at 1500 ps and 5.9 fF). The other
seven pass, the worst hdll at 0.787 (inv_2) and hd at 0.989 (inv_1), each at its added places. The
cells are written in no library yet, and stand on signoff/pending. The worst unseen errors per arc are in reports/accuracy_CORNER.md. Kit medians from signoff's
reference check (`make signoff` on the libraries committed as 532c779, with the arcs that the
recheck leaves out) are, in percent, hdll 15.87, 19.80 and 13.01 and hd 10.48, 18.04 and 12.34 at
tt, ss and ff, each under signoff's limit of 25. Both configurations end SIGNOFF OPEN, with the
left-out cells as their open items. A median is the size of the difference and carries no sign.
The sign is that Elrig is faster than the kit: it simulates the plain netlists, which hold no
wiring. Timed by OpenSTA's `report_checks -unconstrained -digits 3` on the committed netlists of
netlists/ with no wire load, input slew or output load set, on the libraries committed as 894ee45,
the path to sum[3] takes 0.678 ns with elrig_hdll__tt_025C_1v80 and 0.848 ns with the kit's hdll library, and the path to the
multiplexer output y 0.394 against 0.615 ns (hd 0.647 against 0.779 ns and 0.370 against 0.540
ns).

The wire terms come from scripts/wire_study.tcl (`make wire-study`), fitted on 270 ladder points
(inv_4, buf_8 and clkbuf_16 of both libraries at 1, 4 and 8 mm and slews of 10, 122 and 1500 ps)
and checked on up to 1680 ladder points (every branch of every written cell on met1 to met5 at
0.5, 1.5, 3, 6, 7 and 8 mm and slews of 35 and 430 ps):

| corner | fit | check | result |
|---|---|---|---|
| tt_025C_1v80 | in the tree committed as 2dfaf68, 1236 s | at e3ce6a9, 1605 s with 6 at a time (decks up to 7 mm came from the cache) | every layer passes: worst met1 0.97, met2 0.98, met3 0.69, met4 0.69, met5 0.71 of the bound |
| ss_n40C_1v44 | at e3ce6a9, 91 s (the ladders came from the cache of an earlier fit) | at 25a55f2, 1554 s with 6 at a time, restarted on the cache of a first run at f402323 with 3 at a time beside the ff check; 1440 points, as the ss models hold fewer side-state branches | every layer passes: worst met1 0.90, met2 0.90, met3 0.56, met4 0.56, met5 0.55 of the bound |
| ff_100C_1v95 | at e3ce6a9, 1419 s | at f402323, 3416 s with 3 at a time beside the ss check | met1 and met2 withheld at 1.29 and 1.30 (hdll clkbuf_16 A rising far-end transition on 500 um at 35 ps); met3 0.75, met4 0.75, met5 0.84 |

Each withheld layer stands on signoff/pending with its error. These wire-study runs predate the
pin capacitance rule of section 3, whose inv_4 A capacitance the wire model reads as its receiver
load; they were not run again. The wire sample of `make wire` passes with today's capacitance.

`.ci/run` on a clean clone of commit 9ccb244, pinned to two cores (`taskset -c 0,1 bash .ci/run`)
with an empty HOME, was green in 5569 s (92.8 minutes), which misses the limit of 60 minutes on that
machine. The landing's own CI run of 98ae6a3 ended in 3553 s. The stages of the run of 9ccb244, in
seconds of each stage: unit tests 454 (695 and 2 tests); the Magic extractions 6; the sample with
two cells at a time (hd buf_8 at tt: probe 775, check 1862 missing at the added places, resume 58,
check with seed 2 1003; hdll nand2_2: probe 427, check 321; hdll buf_8: probe 427, check 221 missing
at the added places, resume 69, check with seed 2 200; hd inv_4: probe 220, check 739), each fresh
fit and verdict equal to its committed model, and the comparisons 11; the libraries of three corners
from the committed models 29; the timed paths of small_design and chain 290 (chain in hdll at tt not
timed and listed) and of the 72 one-cell runs 1254, two at a time; the wire sample and the fault
commands 321; signoff 24 (hdll) and 31 (hd), both SIGNOFF OPEN with the left-out cells as their open
items; the pending check 1. The unit tests of scripts/unit.sh as it now stands, which runs cap.test
and handcheck.test beside stimulus.test, took 274 s on two cores of the same machine.
