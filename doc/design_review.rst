.. ----------------------------------------------------------------------------
.. design_review.rst: findings of the architecture review and their cover
.. ----------------------------------------------------------------------------

Design review record
====================

1. Findings
-----------

The document "Elrig architecture" was reviewed once by reviewers who had only
the requirements and that document. Each finding below is a fault shown on a
concrete case. The table gives the failing case, its severity, the fix taken
into the architecture, and the test, run or pending row that covers it.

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
       Delay takes the form hyp, transition the form knee, each with an
       optional thin-plate residual correction, and the budget per arc is
       adaptive up to 25 points.
     - reports/form_study_tt.md (scripts/form_study.tcl and
       scripts/adaptive_study.tcl on the sweeps of scripts/study_sweep.tcl);
       reports/accuracy_tt_025C_1v80.md; two-stage cells stand on
       signoff/pending until their form is studied.
   * - R2
     - The fitted wire-coefficient window refuses clean met4 and met5 wires.
     - high
     - Wire term as a function of the ratio of driver to wire time constants,
       bounded to 0.34 to 0.55, trained with two drivers.
     - Open: elrig:wire on signoff/pending.
   * - R3
     - The twin drive-resistance fault is not caught on 8 mm met2, where the
       wire dwarfs the driver.
     - high
     - Wire-loaded delays are computed from the written Liberty. The fault's arc
       is a long met5 or met4 rise arc where the twins differ by twice the bound.
     - Open: elrig:fault:twin_drive_resistance on signoff/pending.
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
       midpoints of the written grid.
     - tests/check.test (the rule just inside and just past its limit, a
       refused plan).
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
       of each stage.
     - .ci/run output (stage time lines).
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
