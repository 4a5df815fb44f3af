.. ----------------------------------------------------------------------------
.. design_review.rst: findings of the architecture review and their cover
.. ----------------------------------------------------------------------------

Design review record
====================

1. Findings
-----------

The document "Elrig architecture" was reviewed by reviewers who had only the
requirements and that document, first as a whole (R1 to R10), then in a
second reading against the requirements (R11 to R15), and once more where it
changed for those findings (R16 to R18). Each finding below is a fault shown
on a concrete case. The table gives the failing case, its severity, the fix
taken into the architecture, and the test, run or pending row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The bilinear four-term form misses the gate on most tables of the six
       cells at tt, whatever the budget.
     - high
     - Form study on full ngspice sweeps before the fit code was settled.
       One-stage delay takes the form hyp, two-stage delay the form stage
       (a first-stage slew term that does not scale with the load), and
       transition the form knee, each with an optional thin-plate residual
       correction. The budget per arc is adaptive, in judged rounds of 8
       points up to 65 (R39, R49 to R51).
     - reports/form_study_tt.md (scripts/form_study.tcl on the sweeps of
       scripts/study_sweep.tcl); reports/accuracy_tt_025C_1v80.md.
   * - R2
     - The fitted wire-coefficient window refuses clean met4 and met5 wires.
     - high
     - Wire term as a function of the ratio of driver to wire time constants,
       shaped to the ideal-line curve and bounded to 0.30 to 0.70 (see R12),
       trained with two drivers.
     - Wire study (``make wire-study``, reports/wire_study_tt_025C_1v80.md): kappa and
       sigma per layer and edge from inv_4 and buf_8 ladders of both
       libraries; ``make wire`` in CI; tests/wire.test.
   * - R3
     - The twin drive-resistance fault is not caught on 8 mm met2, where the
       wire dwarfs the driver.
     - high
     - Wire-loaded delays are computed from the written Liberty. The fault's arc
       is a met5 or met4 rise arc of 2 mm or more, chosen from the twin
       comparison. The choice rule was changed by R28.
     - The [[fault]] entry twin_drive_resistance in signoff/elrig_hd.toml
       (hd mux2_1 on 2 mm of met5, its A1 rise arc since R48).
   * - R4
     - Driver terms mix pF and fF, giving a time constant 1000 times too long.
     - medium
     - One internal unit set (ps, fF, kohm), converted only at the Liberty
       boundary.
     - tests/liberty.test (unit conversion and round trip);
       tests/fit_plan.test (Rd against the slope of its own table).
   * - R5
     - predict -grid hd extrapolates hdll cells beyond their trained box.
     - medium
     - The training plan covers the box of the written grid, and an entry
       outside the trained box is refused.
     - elrig predict -cell sky130_fd_sc_hdll__nand2_2 -grid hd stops with the
       entry named; tests/predict.test.
   * - R6
     - "One grid step from every training point" leaves no unseen point at
       budgets of 25 and more.
     - high
     - An unseen point is no training or refinement point and lies at least
       half the local training spacing away in log space, drawn from off-grid
       midpoints of the written grid. Refinement points are drawn from the
       quarter points (a quarter and three quarters of each interval in log
       space), so the two sets never meet and every midpoint stays free for
       the check. This followed a miss that signoff found on hdll clkbuf_16
       (rise slew -6.6 percent at 316.9 ps and 37.4 fF) after 32 refinement
       and 16 unseen midpoints had both passed; the refinement set is now 48
       points and the check draws 32.
     - tests/check.test (the rule just inside and just past its limit, a
       refused plan); tests/fit_plan.test (fit_plan-5.1, quarter points
       apart from every midpoint).
   * - R7
     - One pulse for both edges reads the fall delay 9.4 percent short on a long
       wire, because the line has not settled.
     - medium
     - The hold follows the deck's Elmore sum, and a settle measure before each
       edge and at the end stops the command when an output is off its rail.
     - tests/ngspice.test (an unsettled output is an error naming the point).
   * - R8
     - CI time is about twice the architecture's estimate.
     - high
     - Measured stage times replace the estimate, and .ci/run prints the time
       of each stage. The whole characterisation of twelve cells at tt took
       108 minutes of processor time, so the fitted models and their checks
       are committed under models/, and CI characterises a fixed sample of
       four cells afresh, compares it with the committed models and writes
       every library from them.
     - .ci/run output (stage time lines; 1218 s and 1553 s on two cores at
       commits d5d77b9 and 4a2ebfd, 1881 s at 43cae2f with the long-wire
       loads and the wire sample);
       tests/models.test.
   * - R9
     - The 5 percent bound is spent twice by the model and by interpolation.
     - high
     - Shares: model 3.5 percent or 1.4 ps, interpolation 1 percent or 0.4 ps,
       time step 0.5 percent. check measures the written table, interpolated
       as OpenSTA does, against fresh ngspice at the full bound.
     - tests/check.test (written value round trip); elrig check on every
       written arc in CI.
   * - R10
     - Unrounded ramp breakpoints stop ngspice with "Timestep too small".
     - medium
     - Every PWL time is rounded to 0.1 ps, and the maximum step is set off the
       0.1 ps grid of the breakpoints.
     - tests/ngspice.test with tests/cases/r10_ladder.sp.
   * - R11
     - inv_4 on 8 mm of met5 sees nearly the whole 1.9 pF wire, while the
       written load axes end at 0.085 to 1.04 pF, so the driver part is
       refused or extrapolated.
     - high
     - Every written table gains load points up to 8 mm of the heaviest layer
       plus the largest receiver; training, refinement and the unseen check
       cover them; max_capacitance stays at the kit grid's last load.
     - tests/fit_plan.test (fit_plan-6.1 to 6.4: 2493 fF from the tech
       file's lines, factors of 2 at most, the union of both grids);
       ``make characterise`` with every arc trained and checked out to
       2493 fF; the ``make lib`` stage that runs the brief's
       ``predict -cell sky130_fd_sc_hdll__nand2_2 -grid hd``.
   * - R12
     - A step through Rd = 0.7 R into an ideal line gives a near-to-far term
       of 0.599 R C, outside a window that ends at 0.55.
     - high
     - kappa is the ideal line's curve, measured on the project's own
       200-section ladders, read at a scaled rho' = e^p0 rho^p1 fitted per
       layer and edge; the input ramp enters through the table's drive
       resistance. The bound of 0.30 to 0.70 stays (see R21).
     - tests/wire.test (wire-3.1 to 3.3, the bound just inside and just
       past both ends); tests/ladder.test (the ideal line at rho 0.7 and 0);
       the hand check in reports/wire_study_tt_025C_1v80.md.
   * - R13
     - A wire-loaded miss (nand2_2 on 3 mm of met2, 12 percent) was only
       listed, so CI stayed green.
     - high
     - A layer whose wire model misses is withheld and listed; the path and
       fault gates need met2, met4 and met5, so CI fails without them.
     - scripts/wire_study.tcl check withholds a missing layer in
       models/wire; ``elrig wire`` and ``elrig wireload`` refuse it
       (tests/wire.test wire-4.2, wire-4.5); scripts/pending.tcl holds each
       withheld layer to its row (tests/pending.test pending-3.4); the CI
       wire sample and the fault entries run on met2, met4 and met5.
   * - R14
     - a21oi_2 B1: the slowest side state changes across the box, and a state
       chosen at the centre leaves the table fast elsewhere while the unseen
       check, simulating that state only, passes.
     - medium
     - Every state of a sense is scanned at the four corners and the centre
       of the box. Each state slowest anywhere is fitted, every entry takes
       the slowest, and the unseen check simulates every fitted state and
       compares the table with the slowest.
     - tests/probe.test (probe-1.1 to probe-1.9: picks in both orders, a
       state slowest at one corner only, a21oi_2 B1 with three states, a
       missing scan result); the side states of each arc in
       reports/accuracy_tt_025C_1v80.md.
   * - R15
     - The twin report compared cells at different slews and loads: the
       derate alone gives a ks ratio of 0.75 for identical cells, and d0 at
       each cell's own centre load differs by about 4 ps.
     - medium
     - Terms are taken at one point common to both twins, in measured
       20 to 80 percent slew, with d0 the delay less the load term.
     - tests/twin.test; the direct-run hand check of one Rd ratio in
       reports/twin_tt_025C_1v80.md.
   * - R16
     - The root sum of squares of the near-end transition and the line's
       step transition reads the far-end transition 12 to 46 percent low on
       met2 and met4.
     - high
     - The far-end transition is the root sum of squares of the written
       transition at the whole load and sigma R C, with sigma squared
       = a + b rho fitted per layer and edge (a held to 0.2 to 0.5, b to 0
       to 2). Read at the effective capacitance instead, the near-end
       transition is up to three times short on long met1 and met2 lines,
       and no sigma held the bound (worst 3.7 of it on the training set).
     - tests/wire.test wire-6.1 (the finding's case against a 40-section
       ladder); reports/wire_study_tt_025C_1v80.md.
   * - R17
     - A slow point (a21oi_2 at ss on a 2.49 pF load) stretches its deck to
       about 1.6 us at a sub-ps step, about 32 minutes and 6 GB.
     - high
     - Points are sorted into decks by the hold they need, the hold follows
       each deck's own points and the cell's own load slope, and arc decks
       save only the measured nodes. Extended-load decks of their own follow
       with the long-wire loads.
     - tests/ngspice.test (ngspice-4.2a, 4.4 to 4.7); the largest step of a
       point follows its Elmore sum (see R19), and ladder decks hold at most
       six points. The slowest extended-load deck at tt, hd a21oi_2 B1 at
       2493 fF with both side states at table slews of 10, 122.5 and
       1500 ps (six points, 636 ns simulated, 120 ps largest step), ran in
       12.4 s and 95 MB on one thread (``ngspice -b`` under
       ``/usr/bin/time`` on the deck that elrig::deck::arc renders). At ss,
       with two ngspice runs per cell on 8 shared cores, the probes took 79
       s (hdll inv_4) to 1432 s (hd mux2_1) and the unseen checks 50 to
       448 s.
   * - R18
     - 8 mm of li1 (602 kohm) costs minutes and gigabytes per point.
     - medium
     - Wire models, wire_load groups and wire checks cover met1 to met5;
       li1 stays in layers only.
     - tests/ladder.test (li1 refused with its reason); tests/wire.test
       (wire-4.3 and wire-4.5: no wire model and no wire_load group).

2. Review of the wire model
---------------------------

The changes made while the wire model was built (the step rule, the
far-end transition at the whole load, the kappa form, corner points in the
refinement set, the union box out to 2493 fF) were reviewed once more by
one reviewer who had only the requirements and the architecture, and who
ran short ngspice cases on one core. Six findings were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R19
     - The Elmore sum that sets the largest step uses the kit's steepest
       slope, 4 to 10 times the drive resistance at fast slews. At ss with
       a 10 ps slew, hd inv_4 at 5.2 fF gets a 3.7 ps step and reads delay
       0.86 percent and transition 1.24 percent off a 0.05 ps run, past the
       time-step share of 0.5 percent.
     - high
     - The step's Elmore sum takes the least delay slope at the fastest slew
       over every arc and edge, and the hold keeps the steepest slope. The
       case as written did not reproduce in the current code (hd inv_4 at
       5.2 fF and 10 ps already had a 0.83 ps step at ss), but the old rule
       gave hd a21oi_2 A1 a 2.63 ps step and hdll mux2_1 A0 a 4.40 ps step
       at 10 ps and ss. Against 0.05 ps runs they read -0.21 and -0.27
       percent, inside the share, and under the new rule both get 0.83 ps.
       The committed tt models were made with the earlier rule.
     - tests/ngspice.test ngspice-4.4b and ngspice-4.4c; the ss and ff
       models of ``make characterise``.
   * - R20
     - rho took the table's slope at the input slew, which grows with the
       ramp while the wire's spread does not: inv_4 falling on 1.5 mm of
       met1 at 10 ps read 6.2 percent fast (1.25 of the bound) in the
       reviewer's case.
     - high
     - rho takes the fastest slew's slope near the effective capacitance.
     - reports/wire_study_tt_025C_1v80.md (every written cell on met1 to met5 at
       unseen lengths and slews).
   * - R21
     - The ideal curve spans 0.379 to 0.596, so the 0.30 to 0.70 bound can
       never fire and cannot refuse a wrong r or c.
     - medium
     - None in the form. Coefficients are fitted on clean ladders and held,
       and a wrong r or c is caught by the wire check against the component
       ladder: the reviewer found the met4 r fault at 5.97 and the dropped
       coupling at 12.2 of the bound or more for every kappa in the curve's
       range. The faults stay on 8 mm arcs.
     - The two [[fault]] entries in signoff/elrig_hdll.toml.
   * - R22
     - The corner points of the refinement set come from the union box, so
       for hdll buf_8 (union out to 5000 ps and 5000 fF from hd buf_8's
       grid) the corners of its own written table get none.
     - medium
     - The refinement set is gone. Judged rounds place points in every
       stratum of a 2 by 4 partition of the trained box, and the unseen
       check places one point in every stratum of the written box, its
       corners included (R38, R44).
     - tests/rounds.test rounds-3.3; tests/check.test check-6.3 to
       check-6.5; the tt characterisation.
   * - R23
     - ``predict -cell sky130_fd_sc_hdll__buf_8 -grid hd`` writes entries at
       5000 ps and 5000 fF, far outside hdll buf_8's own grid.
     - medium
     - None: the trained box is the union of both grids so that either grid
       can be written, and training, refinement and the unseen check cover
       it. Its cost at ss is measured with that corner.
     - tests/fit_plan.test fit_plan-6.4.
   * - R24
     - The refinement set holds no points on the box's edges, while signoff
       checks grid points on them.
     - low
     - As R22. The check's candidates include off-grid points on the box's
       edges (a grid slew or load crossed with a midpoint of the other
       axis).
     - tests/check.test check-6.5.

3. Review of the timed path
---------------------------

The timed path as first built (one path of the mapped small design, its
nets as OpenSTA's balanced trees of ladders, the SPEF figure beside it) and
the planted twin fault were reviewed by one reviewer who had only the
requirements and the architecture, who reran OpenSTA on the written
libraries with scaled tables and wire loads and wrote a SPEF of the trees
independently (4283.2 ps, as the build's). Five findings were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R25
     - Only the longest path was held to the bound, so doubling mux2_1's
       tables moved only the path to y (947 to 1941 ps) and passed. Yosys
       maps the small design to inv_4, nand2_2, a21oi_2 and mux2_1 only,
       so buf_8 and clkbuf_16 lay on no path.
     - medium
     - Every endpoint's longest path that an input vector carries is held
       to the bound. A second netlist, the gate chain of inv_4, nand2_2,
       a21oi_2, mux2_1, buf_8 and clkbuf_16 with nets of fanout 1, 2, 4 and
       5 (tests/cases/chain.v), is timed in both libraries.
     - ``make path`` in CI (four runs); tests/path.test path-5.7 to
       path-5.11; reports/path_tt_025C_1v80.md.
   * - R26
     - At the brief's fanout lengths the wires' resistance is about 1
       percent of a path: the wire_load resistance times 0 or 5 still
       passes.
     - medium
     - None in the gate: the resistance of a met2 wire of 120 to 520 um is
       small beside the drivers, and the wire model's resistance is held
       by the wire checks of 0.5 to 8 mm in CI and in the wire study. The
       small design was also run once at four times the lengths (480, 1040
       and 2080 um): every path passed, worst +7.32 percent, with the far
       ends' wire delays 444 ps of the 15.3 ns path in ngspice.
     - reports/path_tt_025C_1v80.md, section on longer wires
       (``make path-long``).
   * - R27
     - OpenSTA puts each balanced branch's capacitance, lumped, at its
       sink, so its wire delays read higher than the ladders' (4.8 ps
       against 2.85 ps on one net), and the gap grows with length.
     - medium
     - The report says so. At four times the lengths OpenSTA's wire
       delays summed 826 ps against ngspice's 444 ps on the longest path,
       and the path stayed within +3.31 percent.
     - reports/path_tt_025C_1v80.md.
   * - R28
     - The fault's arc rule (twins' delays differ by twice the bound) finds
       no arc at tt: the widest is hd nand2_2 A on 2 mm of met5 at -8.0
       percent, whose Rd ratio is 1.035, so the planted fault moves it by
       only 0.88 of the bound.
     - high
     - The arc is the met5 or met4 rise arc whose twins differ beyond the
       bound on 2 mm and whose rise Rd ratio lies farthest from 1: hd
       mux2_1 A0 on met5 (twins -6.2 percent apart, Rd ratio 0.872). On a
       patched copy its rise arc read 2.98 and 2.80 of the bound at 35 and
       430 ps, against 0.12 on the clean build, so the catch holds
       whatever the clean error within the bound.
     - [[fault]] twin_drive_resistance in signoff/elrig_hd.toml; section 4
       of reports/twin_tt_025C_1v80.md; ``make wire`` runs the command on
       the clean build.
   * - R29
     - No net had a fanout above 3, so the wire_load slope and the fanout-4
       pair were never read, and with the brief's pairs the last-pair slope
       equals the last length over its fanout.
     - low
     - The chain has nets of fanout 4 and 5 (past the last pair, by the
       slope), and the slope is checked on pairs where the two readings
       differ (120 against 125).
     - tests/path.test path-5.11 and path-5.12; ``make path``.

4. Review of the corners
------------------------

Two changes made for the ss and ff corners were reviewed by one reviewer
who had only the requirements and the architecture and who ran ngspice on
the kit's plain hd netlists: the step rule of R19, and a cap of 40 training
points per arc in place of 25, tried because six cells at ff stopped at 25
with the refinement error over the model's share. Four findings were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R30
     - With the step's Elmore sum taken at a deck's heaviest load, a light
       point that shares the deck with a 5 pF point gets a 7.8 ps step:
       hd buf_8 at ff, 10 ps and 0.5 fF reads rise transition 2.25 ps off.
     - high
     - None needed: the deck takes the least step of its points, each from
       its own load, so the light point keeps a twentieth of its ramp. At
       four ff miss points (hdll inv_4, hd inv_4, hd buf_8 and hd nand2_2)
       the step of the rule and a 0.05 ps step agree within 0.15 ps.
     - tests/ladder.test ladder-3.4 (least step of a deck, in either order);
       tests/ngspice.test ngspice-4.4c.
   * - R31
     - The ff misses behind the higher cap look like step noise, which more
       training points would only fit.
     - high
     - Not reproduced (see R30). The cap went back to 25: with 40, hdll
       inv_4, hd inv_4 and hd buf_8 at ff still missed their unseen checks
       (1.16, 1.19 and 1.80 of the bound) while passing the refinement set.
     - The ff rows on signoff/pending.
   * - R32
     - Each moved point leaves the refinement set, and the residual
       correction passes through it, so a fit can pass its refinement set
       once few points remain over the share: the worst refinement error
       was 0.98 of the share where the unseen check found 2.36 of the
       bound (hd buf_8 at ss).
     - medium
     - Replaced by judged rounds: each round's points score the surface
       fitted before they were seen, then train it (R39, R52).
     - tests/rounds.test rounds-3.4.
   * - R33
     - "At least 17 refinement points remain" miscounts: 48 plus the corner
       points less the moved ones.
     - low
     - Moot with the cap at 25.
     - None.

5. Review of the wire terms at ss and ff
----------------------------------------

The wire terms at ff are fitted on stand-in drivers (clkbuf_16 and nand2_2
of both libraries), because inv_4 and buf_8 are left out there, and the
prediction reads the receiver's pin capacitance from the inv_4 model where
the written library leaves inv_4 out. One reviewer with only the
requirements and the architecture ran one ff ladder deck of its own and
showed three findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R34
     - met2 is withheld at ff (1.04 of the bound, hd nand2_2 B rise on
       3 mm at 35 ps), and the miss lies on a training driver between the
       1 and 4 mm training lengths.
     - high
     - Open: a 2 mm training length. The gates that need met2 (the timed
       path and the dropped-coupling fault) run at tt, where met2 passes,
       so no gate is left unable to run.
     - elrig:wire:met1/ff_100C_1v95 and elrig:wire:met2/ff_100C_1v95 on
       signoff/pending.
   * - R35
     - A receiver capacitance taken from the model is read by no other
       check: twice the inv_4 pin moves a weak driver's far-end delay by
       only 1.1 of the bound on 0.5 mm.
     - medium
     - The wire report sets the figure the prediction reads beside the
       kit's shipped pin capacitance at each corner: 8.855 fF from the
       model against 9.395 fF at ff (-5.7 percent), 8.226 against 9.004 fF
       at tt, so a factor of 2 shows.
     - Section 5 of reports/wire_study_CORNER.md.
   * - R36
     - The cells of the fault arcs and of the timed path (buf_8, inv_4,
       mux2_1) are left out at ss or ff.
     - medium
     - None needed: the faults, the timed paths and their gates run at tt,
       where every cell is written.
     - signoff/elrig_hdll.toml and signoff/elrig_hd.toml [[fault]]
       entries; ``make path``.

6. Measurements at the third landing and the review of the changed plan
-----------------------------------------------------------------------

Findings R37 to R43 were measured on the built project (a held-back run of
the written libraries, the check at a second seed, 20 um ladders and a Magic
extraction); R44 to R48 came from one reviewer who read the plan changed for
them. The fixes are in the architecture, and the project's cover is given
here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R37
     - Under a rise, hold and fall pulse, hdll a21oi_2 A1 rising at ss,
       14 ps and 2.62 fF read 155.8 ps after a 0.3 ns hold and 167.4 ps
       from DC, so a point's value depended on its deck.
     - high
     - Each measured edge of arc and ladder decks starts from the DC state
       of its own input vector, two instances per point, with a settle
       measure before the edge and at the end of the run. Path decks
       already ran one edge from DC.
     - tests/stimulus.test stimulus-1.1: 167.45 ps in a deck with a 10 fF
       point and 167.47 ps in one deck with a 2.49 pF point whose run is
       over a microsecond (0.014 percent); tests/ngspice.test ngspice-3.2a, ngspice-3.2b,
       ngspice-2.3 to ngspice-2.3b; tests/ladder.test ladder-3.5.
   * - R38
     - A 32-point check drawn over the whole box passed hdll a21oi_2 at ss,
       and the same library missed at a second seed with 64 points.
     - high
     - The unseen points fall one to a stratum of a partition with as many
       strata as points (R44).
     - tests/check.test check-6.3 to check-6.9; every check of the tt
       characterisation (-unseen 32, 4 by 8).
   * - R39
     - Every branch simulated 65 points and fitted at most 25.
     - high
     - Judged rounds: 9 starting points, then one point per stratum of a
       2 by 4 partition per round; every simulated point trains; kriging
       with the plain form as trend, pure Tcl (R49 to R51 changed the stop).
     - tests/rounds.test; section 2 of reports/accuracy_tt_025C_1v80.md
       gives the runs per arc.
   * - R40
     - c_total counted both unshielded fringes: 0.310 fF/um on met1 against
       Magic's 0.233.
     - high
     - c_fringe is the perimeter value as Magic's extractor shields it
       from the tech file's own lines; layers prints the unshielded value
       beside it.
     - tests/extract.test; ``make layers-check`` in CI; reports/layers.md
       (every layer within 0.001 percent of Magic).
   * - R41
     - A ladder at reltol 1e-3 read 2733.3 ps against 2750.4 ps converged
       (hdll nand2_2 A, 2.5 mm of met3, 200 ps, rising).
     - medium
     - Ladder decks run at reltol 1e-4. With edges from their DC state the
       case reads 2733.301 ps at 1e-3, 2733.305 ps at 1e-4, 2733.396 ps at
       1e-5 with the step halved and 2733.273 ps on 20 um sections, so the
       17 ps gap of the finding did not reproduce.
     - scripts/convergence.tcl ladder (R46).
   * - R42
     - The start-up settings were not in the cache key.
     - medium
     - The key holds the kit's spinit as it stands and the project's own
       lines, which are also the .spiceinit of every run.
     - tests/ngspice.test ngspice-2.6 to ngspice-2.8.
   * - R43
     - hd clkbuf_16 A at tt, 200 ps, 7 mm of met3, rising far end read
       +5.09 percent (1.02 of the bound).
     - medium
     - The wire study's check reaches 7 mm; a layer that misses anywhere is
       withheld and listed. On the shielded capacitance the case reads
       1293.2 ps against 1306.0 ps (0.20 of the bound). The first fit on
       inv_4 and buf_8 withheld met3 and met4 at 1.41 on another strong
       driver, so clkbuf_16 joined the training drivers (R58).
     - reports/wire_study_tt_025C_1v80.md: every layer passes on every
       cell at 0.5 to 7 mm; ``bin/elrig wire -cell sky130_fd_sc_hd__clkbuf_16
       -layer met3 -lengths 7000 -slews 200``.
   * - R44
     - A fixed 4 by 6 partition refused the brief's ``-unseen 16``.
     - high
     - The partition is 4 slew bands by N / 4 load bands (16 is 4 by 4, 32
       is 4 by 8); any other N is a usage error.
     - tests/check.test check-6.1, check-6.2, check-6.2a.
   * - R45
     - Line ends spoil a per-um value from 100 um lines, and a value taken
       from the run that checks it cannot fail.
     - high
     - The record comes from the tech file's lines; the check takes the
       difference of 100 and 1000 um extractions.
     - tests/extract.test; ``make layers-check``.
   * - R46
     - A convergence run at the kind's own reltol cannot see that tolerance.
     - medium
     - Each kind's fastest point and slowest rising point run again a decade
       tighter in reltol with the largest step halved.
     - scripts/convergence.tcl: arc decks at tt 0.062 and at ss 0.058 of
       the time step's share (0.5 percent or 0.2 ps), ladder decks at tt
       0.078 (0.009 before the two R61 points joined), path decks at tt
       0.001 (the gate chain and the small design in hd, every endpoint).
   * - R47
     - Committed models did not record the settings that made them.
     - medium
     - Every committed model and wire model carries a stamp of the
       start-up settings, the templates, the model library's top file, the
       stimulus rule, the reltol per deck kind and the ngspice version line;
       ``make lib`` and ``wire`` refuse one that differs. The CI sample keeps
       hdll nand2_2 and runs at ss_n40C_1v44.
     - tests/models.test models-3.1 to models-3.6; tests/wire.test
       wire-4.4a; the ss and ff rows on signoff/pending.
   * - R48
     - The twin fault's arc was chosen under the old stimulus.
     - medium
     - The arc is chosen again from the twin report of the new models: hd
       mux2_1 A1 on 2 mm of met5 (twins -6.3 percent apart, 1.26 of the
       bound, Rd ratio 0.925) in place of A0. The fault's command checks
       every arc of the cell on that wire.
     - Section 4 of reports/twin_tt_025C_1v80.md; [[fault]]
       twin_drive_resistance in signoff/elrig_hd.toml.

7. Review of the judged-round stop rule
---------------------------------------

The first tt characterisation to the plan stopped several branches after a
single round. A stricter stop rule was reviewed by one reviewer who had only
the requirements and the architecture, and who timed the kriging factor in
pure Tcl. R49 is the run's own finding and R50 to R57 the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R49
     - One round of 8 points within the model's share stopped hd inv_4 and
       every branch of hdll a21oi_2 at 17 points. hd inv_4 A then missed
       its check: cell_rise at 914.6 ps and 3.41 fF, 207.68 ps against
       191.89 ps (+8.23 percent, 1.65 of the bound).
     - high
     - A branch stops after two rounds running within the share, with the
       two surrogates, fitted again on every point, within the share at
       every candidate place of the next round (R50 to R52).
     - tests/rounds.test rounds-3.4a; with the new rule hd inv_4 ran 7
       rounds and passed its check at 0.48.
   * - R50
     - Both surrogates are the same trend plus an exact interpolant of the
       same residuals, so they can agree and both be wrong: 0.6 ps apart at
       the R49 miss point, 15.8 ps off.
     - high
     - The surrogates' agreement is only a necessary condition; the judge
       is R51.
     - As R51.
   * - R51
     - Round points placed only at the greatest disagreement never sample
       the places where both surrogates agree and are wrong.
     - high
     - Where the greatest disagreement in a stratum is within the share, the
       round's place is drawn from the stratum's free places with the
       branch's own seed, apart from the plan's and the check's. Two passing
       rounds give 16 judged points, so a branch runs 25 points at least.
     - tests/rounds.test rounds-3.4c, rounds-3.5, rounds-3.6.
   * - R52
     - Each round kept the better of the candidates on its own points, so
       the stop score was a least of several errors and biased low, and the
       written form was judged by no unseen point.
     - medium
     - Each round judges the pick, the surface that would be written. A
       pick that misses is replaced by the round's best candidate, a pick
       that passes stays, and the spread is measured from the pick, so two
       passing rounds judge one surface.
     - tests/rounds.test rounds-3.4 and rounds-3.4b.
   * - R53
     - A branch that stops early and then misses its check is left out, and
       the gates need inv_4, buf_8, nand2_2, a21oi_2 and mux2_1.
     - medium
     - A missed check is resumed once: its points judge the fit of the
       missed arcs' branches as one more round, join training, and the
       rounds go on while 8 more points fit under 65 (the check's points
       count, so a branch can end above 65); a fresh check with seed 2
       decides, and a model is never resumed twice. On the first run hdll
       nand2_2 A stopped within the share at 49 points and missed its check
       at 1.34 of the bound (rise_transition at 1101.6 ps and 94.68 fF,
       -6.69 percent); the check's 32 points judged the fit at 1.93 of the
       share, and after training on them the seed 2 check passed at 0.51.
     - tests/rounds.test rounds-4.1 and rounds-4.2; scripts/characterise.sh
       in ``make characterise`` and ``make sample``.
   * - R54
     - Kernel, length scale and nugget of the kriging were not fixed; a
       long length scale makes the matrix numerically singular.
     - medium
     - Matern kernel of smoothness 5/2, length scales 0.1 to 1.0 in the box
       scaled to 1, no nugget; the one of greatest concentrated likelihood
       is kept and a factor singular at every length scale is an error
       naming the arc. They are not in the stamp because they change the
       fit and not the runs, and the CI sample holds a fresh fit to the
       committed one.
     - tests/rounds.test rounds-2.1 to rounds-2.4.
   * - R55
     - "Branch" was undefined; six lines for hdll a21oi_2 looked like arcs
       by edges.
     - low
     - None needed: a branch is an arc, sense and fitted side state with
       all its figures, and the lines are its two edges.
     - tests/probe.test probe-1.1 to probe-1.9.
   * - R56
     - With ``-budget 16`` a seventh round would pass 65 points.
     - low
     - None needed: a round runs only when 8 more points fit under 65, so
       that budget stops at 64 with no partial round.
     - tests/rounds.test rounds-3.1.
   * - R57
     - The pure-Tcl fit time was missing from the budget.
     - low
     - Measured with every deck answered from the cache, so that only the
       pure-Tcl fits ran: 21.7 s of processor time for hd inv_4 (one
       branch, 7 rounds) and 57.6 s for hdll a21oi_2 (three branches) at
       tt. The whole tt characterisation took 134.7 minutes of processor
       time with its ngspice runs.
     - Section 7 of README.md.

8. Review of the wire fit's training drivers
--------------------------------------------

On the shielded capacitance the wire check at tt withheld met3 and met4 when
the terms were fitted on inv_4 and buf_8 alone, and met4 carries a planted
fault, so clkbuf_16 of both libraries was added as a third training driver.
One reviewer who had only the requirements and the architecture reviewed
that change, computing by hand and with a 100-section model of the line, and
did not accept it as it stands. R58 is the run's own finding, R59 to R62 the
reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R58
     - Fitted on inv_4 and buf_8, hdll clkbuf_16 A rising on 7 mm of met3
       and met4 at 35 ps read 1298.1 ps against 1212.6 ps (+7.1 percent,
       1.41 of the bound), +1.30 at 430 ps, and hd clkbuf_16 +1.04; the
       error grew with length (+0.70 at 6 mm, +10.6 percent at 8 mm).
     - high
     - clkbuf_16 of both libraries trains beside inv_4 and buf_8 (270
       training points). Every layer then passed at 0.5 to 7 mm on all 12
       cells: met1 0.97, met2 0.98, met3 and met4 0.68, met5 0.71.
     - reports/wire_study_CORNER.md; ``make wire`` in CI.
   * - R59
     - kappa is read at rho = Rd / R, the step curve of a resistor driver,
       which cannot describe a saturating output stage: on 8 mm of met3
       clkbuf_16's wire part is kappa 0.52 against 0.60 predicted at rho
       0.51, a kappa that the curve gives only near rho 5. With clkbuf_16
       trained, no checked driver is stronger than a training driver, so
       the check can no longer find this class of miss, and the stacked
       outputs of nand2_2 and a21oi_2 are never trained.
     - high
     - Open: a driver-shape input read from the written tables (the
       near-end transition at Ceff over R C, or Rd at the line's Ceff),
       fitted on inv_4 and buf_8 with clkbuf_16 held out as the proof.
     - elrig:review:wire_driver_shape on signoff/pending. At ff the check
       of the same terms withholds met1 and met2 at 1.29 and 1.30 of the
       bound on hdll clkbuf_16 A rising at 500 um and 35 ps (far-end
       transition 115.9 ps against 123.9 ps on met1), a strong driver on a
       short line; both layers stand on signoff/pending.
   * - R60
     - The check stopped at 7 mm although the wires reach 8 mm; 8 mm at the
       unseen slews was never read.
     - medium
     - The check reaches 8 mm at 35 and 430 ps, which no training point
       has.
     - reports/wire_study_CORNER.md.
   * - R61
     - Readings of 0.97 and 0.98 (hd nand2_2 B falling far end on 7 mm of
       met1 and met2 at 35 ps) lie within the time step's share (0.1 of
       the bound) of the bound.
     - medium
     - The readings above 0.9 are run again a decade tighter in reltol
       with the step halved, and the converged values are given.
     - scripts/convergence.tcl ladder tt_025C_1v80, which runs both
       points: far-end fall 6847.1 ps against 6847.7 ps converged on met1
       and 6821.0 against 6821.6 ps on met2 (0.009 percent, 0.002 of the
       bound); the worst figure of the two points is the near-end fall on
       met2, 0.078 of the time step's share.
   * - R62
     - The plan states a factor of 2.7 or more for the met1 sheet on met4,
       where it is 0.125 / 0.047 = 2.66. The fault is still refused (kappa
       would have to fall to 0.23, under 0.30), and dropped coupling now
       leaves 0.0074 of 0.233 fF/um on met2.
     - low
     - None needed in the project: the faults are caught by the wire check
       against the component ladder, not by the kappa bound.
     - The [[fault]] entries in signoff/elrig_hdll.toml.

9. Review of the cap rule
-------------------------

A branch of hdll buf_8 at ss stopped at the cap of 65 points with every
judged round over the model's share, and its stratified check read 0.89,
while the written table missed at an index point (R63, from the review of the
next-release plan). A dense sweep of that written table against ngspice
(scripts/grid_sweep.tcl at every entry and midpoint, 1537 places) found 13 of
6148 figures over the bound, every one a fall_transition at 0.50 to 0.93 fF
and 1775 to 3387 ps, the worst 1.63 (55.65 ps against 60.61 ps). No training
point lay on that light-load edge between 224 and 5000 ps, so both surrogates
agreed there and no round placed a point on it, and the plain two-stage
transition form has no offset on its slow asymptote (54.9 ps against 60.6 ps).
The candidate rules were scored on that sweep without a new run:

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Places added to the stratified check of 32
     - Places
     - Worst share
   * - None (the committed check, seed 1)
     - 0
     - 0.89
   * - A fresh stratified draw of 64 at seed 3
     - 64
     - 1.42
   * - The off-grid midpoints on the edges of the written box
     - 40
     - 1.60
   * - The grid cells around the last two rounds' worst places
     - 2
     - 0.06
   * - Both of the last two
     - 42
     - 1.60

The edge midpoints and the round cells were taken, because a draw finds
the edge only by chance and the rounds alone never went there. Rounds past the
cap were not taken for the same reason. The rule was then reviewed by one
reviewer who had only the requirements and the architecture, working the
cases by hand. R63 comes from the review of the next-release architecture,
and R63a to R63j from this reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R63
     - hdll buf_8 A fall_transition at ss, 2.581078 ns and 0.60 fF: the
       written table gave 56.27 ps against 60.75 ps (1.48 of the bound);
       the branch stopped at the cap with its last rounds at 2.52 and 1.11
       of the share, and the stratified check read 0.89.
     - high
     - The check of an arc that rests on a branch stopped at the cap adds
       the edge midpoints and the round cells (above), less any place that
       the unseen rule refuses; they judge and never train, and the arc is
       written only when they pass too. A fresh draw of 64 at seed 3 scores
       every cell at ss and buf_8, clkbuf_16 and mux2_1 at tt and ff, and an
       arc that it finds over the bound is left out.
     - tests/cap.test; tests/r63.test (fresh ngspice 60.75 ps at the point,
       and the arc left out while a miss stands there); ``make recheck``
       (section 7 of README.md, reports/cap_rule.md). hdll buf_8 at ss
       missed at 41 added places at seed 1 (1.60, 2140.3 ps and 0.50 fF),
       was resumed and passed at seed 2 (stratified 0.285, 53 added places
       0.587, score 0.592). Seven arcs of four cells are left out across
       the three corners and stand on signoff/pending.
   * - R63a
     - The untrained edge does not depend on the cap: a branch that stops
       early after two rounds within the share keeps an edge trained at
       three slews, and only the stratified check reads it.
     - high
     - Closed by R71: every arc is judged at the corners and edge
       midpoints of its written box.
     - tests/cap.test (cap-2.3, cap-2.3a); tests/r32.test.
   * - R63b
     - An arc that misses only at its added places can never pass, since a
       resume trains only on the stratified points and the added places
       return at seed 2.
     - high
     - A resume trains on every stratified point of a missed arc, passed
       or not, and on hdll buf_8 at ss that closed the edge (1.60 at seed
       1, 0.587 at seed 2). Where a miss stands after the one resume, the
       arc stays out and listed until a model form mends it; the slow
       asymptote of the two-stage transition form is the measured cause.
     - The arcs left out by ``make recheck`` stand on signoff/pending with
       their errors.
   * - R63c
     - A miss in the interior, away from the edges and the last rounds, is
       found only by the stratified points, about one chance in four for a
       region the size of the buf_8 miss.
     - medium
     - None beyond the score: the dense sweep of hdll buf_8 at ss found no
       interior miss, and the seed-3 draw of 64 scores every cell at ss.
     - The score columns of reports/cap_rule.md.
   * - R63d
     - Counting an arc whose added places the unseen rule refuses, every
       one, as a miss can fail an arc whose edges are well trained.
     - medium
     - Kept, because a check that cannot judge is never a pass. No arc of
       the recheck had fewer than 38 added places left.
     - tests/cap.test cap-5.4.
   * - R63e
     - On a coarse edge of the kit's 7 slews a narrow miss can lie between
       two midpoints.
     - medium
     - None needed: the places are midpoints of the written grid, which
       predict refines (hdll buf_8 at ss holds 15 by 27 entries), not of
       the kit's grid.
     - tests/cap.test.
   * - R63f
     - A score that leaves arcs out is a gate, and a verdict found only at
       review would be lost at the next ``make lib``.
     - medium
     - The score is exported with the committed model under the model's
       digest and the library step applies it, so the next ``make lib``
       keeps the arc out. It stays a score because it never trains and
       never starts a resume.
     - tests/cap.test; tests/liberty.test.
   * - R63g
     - The added places are outside the budget, and one or two flagged
       branches in CI's sample use up the hour.
     - medium
     - Measured: hd buf_8 at ss took 1972 s of one core for its two checks
       and resume under the rule, so the sample runs hd buf_8 at tt and
       keeps hdll buf_8 at ss, which takes the rule and its resume.
     - CI stage times in section 7 of README.md.
   * - R63h
     - A geometric midpoint of a wide load interval lies near its lower
       end, where linear interpolation errs less than at its worst.
     - low
     - None: predict inserts entries until bilinear interpolation is
       within 1 percent or 0.4 ps of the model at each midpoint.
     - tests/predict.test predict-1.2.
   * - R63i
     - 32 stratified and 42 added places make 74 runs, not the 73
       reported, and a worst place on a grid line lies in two cells.
     - low
     - None needed: repeated places are merged and places of the
       stratified set are dropped (41 added), and a place on a grid line
       belongs to the interval above it (the last entry to the last
       interval).
     - tests/cap.test cap-2.2 and cap-2.4.
   * - R63j
     - A midpoint exactly half the spacing from two training points is
       refused or kept by a rounding of 2e-16.
     - low
     - None: a refused place leaves the other places judging.
     - No test of the tie itself.

10. Stamps by kind of model
---------------------------

R68 is the finding of the review of the next-release plan that concerns the
stamps. The fix changes what a stamp holds and adds one migration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R68
     - The stamp held one digest of all four deck templates and the reltol
       of every deck kind, so a chain, coupled-ladder or holding template
       or its reltol would refuse every committed model, and making them
       again costs about 10 hours of processor time (134.7, 281.6 and 208.0
       minutes at tt, ss and ff).
     - medium
     - Each kind of model is stamped with a digest of each template that
       makes it and the reltol of its own deck kinds: a cell model with
       arc.sp and pincap.sp (arc, pincap), a wire model with ladder.sp
       (ladder, ideal), and a later kind with its own line in one table.
       ``tclsh scripts/models.tcl restamp`` gives a model of the old rule
       the stamp of its kind only when its old stamp is exactly the one that
       the old rule gives today, and binds a bound check and score to the
       new text. Any other is refused with its path.
     - tests/stamp.test (ladder.sp: stamp-1.3 and stamp-2.6; arc.sp:
       stamp-1.4 and stamp-2.5; the migration: stamp-2.1 to stamp-2.4; a
       new kind with its own reltol: stamp-1.6; garbled: stamp-3.1 and
       stamp-3.2). Every one of the 39 committed models took the new stamp.

11. Findings after the first release
------------------------------------

Each row is one finding from the project's own runs, with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - Id
     - Failing case
     - Fix
     - Cover
   * - R69
     - mux2_1 S was written non_unate with the slower sense per entry, so
       every path with the faster select edge read up to 24 percent slow.
     - One timing group per sense, each judged by its own runs.
     - select; tests/senses.test
   * - R70
     - One whole-edge pin capacitance for both edges put eight-receiver
       paths up to 13 percent off.
     - Charge to the delay threshold per edge, at the grid's
       second-slowest slew and lightest load.
     - fanout8; tests/pincap.test
   * - R71
     - Arcs whose branches stopped early were never judged on their box
       edges, and two written arcs missed there at ff.
     - Every arc is judged at the corners and edge midpoints of its
       written box.
     - tests/r32.test; tests/cap.test
   * - R72
     - Charge to the input's threshold left out a receiver's late Miller
       charge: a fast path into one inv_4 read 11.9 percent short at
       ss_n40C_1v44.
     - Charge until the later of the input's threshold and the output's
       crossing.
     - fanout1 at 30 and 100 ps; tests/pincap.test
   * - R73
     - A model resumed once could not be trained again, so four arcs that
       missed only at their slow-input box edge stayed left out.
     - One more training near that edge, at places keeping every checked
       point unseen, judged by the same check and score.
     - tests/r37.test; tests/cap.test
   * - R74
     - At the second-slowest slew a rising input's Miller charge fell
       before its threshold, so one-cell paths at 800 ps read up to 12.8
       percent long.
     - The same window at the grid's middle slew.
     - nand2a, fanout1 at 800 ps; tests/pincap.test
