=======================
Design review of lompar
=======================

1 Findings
==========

The architecture was read by three reviewers before any design work, and a
second set of cases was raised later from the plan and the specification. The
table below holds one row for each finding, with the test or run that covers
it. A row whose test is not built yet names the row of signoff/pending that
keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Switched cascode gates dump their charge on bias nodes fed by 10 uA,
       so a 1 ns pulse delivers under 1 fC.
     - high
     - Static cascode gates. Triode switches steer each source between two
       identical cascodes to OUT and DUM, make-before-break.
     - Stage level: stage_pulse rows dn_stage_charge_rest and
       up_stage_charge_rest at 21 corners after extraction (not met, in
       signoff/pending). Block level: lone-pulse rows and the 20-pulse bias
       node train, not built (charge_pump:spec:up_charge,
       charge_pump:spec:dn_charge).
   * - 2
     - The net-charge row passes a pump that delivers no charge, and a
       negative net charge meets a lone maximum.
     - high
     - q_net_fc is printed as a magnitude. Lone 1 ns UP and DN pulses must
       each deliver 45 fC to 55 fC.
     - The pulse bench and its hand calculation, not built
       (charge_pump:spec:net_charge, charge_pump:spec:up_charge,
       charge_pump:spec:dn_charge).
   * - 3
     - The UP source runs in weak inversion, where a 40-sample Monte Carlo
       gives a 3-sigma mismatch of 9.3% against 6%, and no rule bounds it.
     - high
     - A random-mismatch sizing rule (Pelgrom, from operating-point gm/I)
       on both fronts, with units wider than 20 um drawn as fingers.
     - sigma_est against a 40-sample `signoff sim`, not built. The problem
       form takes the rule, but the circuit problem that computes it is not
       written (lompar:fronts:mismatch_window, charge_pump:spec:mismatch_mc).
   * - 4
     - Every front point sits on active rules, so 300 random candidates
       never give 200 feasible sizings within the CI budget.
     - high
     - Candidates are drawn on the feasible side of the linearised active
       rules until 200 are feasible or 3,000 are drawn, by make validate
       outside CI.
     - The validation report, not built (lompar:fronts:validation).
   * - 5
     - An active rule left at 1.3e-6 by SLSQP is dropped by a 1e-6 value
       threshold, and noise puts values on both sides of zero.
     - medium
     - Rules are classified by multiplier, with a value tolerance of
       max(10 ftol, measured noise).
     - tests/test_sensitivity.py: the convex case with 1e-5 of noise on
       the circle rule and a forward step of 1e-3 finds the rule at every
       point, within 5% of its closed-form sensitivity, and passes every
       re-solve check. SLSQP's multipliers are refitted to stationarity
       where they leave a residual above 0.05. The knee case under the same
       noise passes with one BLAS thread and failed at one point with
       eight, and is a listed miss there.
   * - 6
     - Six printed digits turn a 3 pA change into a zero derivative, and a
       model bin edge at L = 0.5 um flips its sign.
     - medium
     - 15 significant digits (fewer than 12 is an error), one-sided steps
       away from bin edges, solutions on an edge flagged.
     - The two-step derivative test, not built (lompar:fronts:mismatch_window).
   * - 7
     - A front takes about 135,000 corner runs, four times the estimate.
     - medium
     - The budget is restated, starts run concurrently, output voltages use
       operating points, and every point logs its batches and time.
     - The log of one NBI point, not built (lompar:fronts:mismatch_window).
   * - 8
     - With the pump-current rule kept, front B's mirror ratio is confined
       to about 4.6 to 5.4.
     - medium
     - Front B drops that rule, the ratio runs from 2 to 8, and a chosen
       point is snapped to whole units.
     - Front B's endpoints span 3:1 in current, not built
       (lompar:fronts:mismatch_current).
   * - 9
     - Output noise is 15.5 pA/rtHz against 10, because the 10 uA PMOS
       diode is multiplied by five.
     - medium
     - The PMOS diode is fed 50 uA and mirrored 1:1.
     - The ac bench at 21 corners, not built. Every signoff run prints the
       stretch row output_noise as not measured.
   * - 10
     - A net charge moves 1.6% between reltol 1e-4 and 1e-6, so a 1%
       comparison fails on solver noise alone.
     - medium
     - Absolute tolerances for difference figures, `--schematic`, and the
       same simulator options.
     - The evaluator's comparison test, not built
       (lompar:fronts:mismatch_window).
   * - 11
     - Seventeen locked rows of later stages would block every release.
     - medium
     - Releases are stages of the work, and each issue removes the rows of
       what it built.
     - .ci/run prints signoff/pending on every run.
   * - S1
     - After a long rest the open OUT switch leaves the cascode source
       floating, so the first 1 ns pulse loses charge that a running train
       does not.
     - high
     - A bleed transistor of about 1 uA holds each cascode source, on the
       OUT and the DUM side of both stages.
     - Held before the fix: 36.7 fC from rest against 47.3 fC in a train
       (DN, tt, schematic, first part of `make study`). Rows dn_stage_rest_loss and
       up_stage_rest_loss bound the difference to 1 fC at 21 corners after
       extraction (met, 0.11 fC and 0.42 fC). Block level: rows
       up_charge_train and dn_charge_train, not built
       (charge_pump:spec:up_charge_train, charge_pump:spec:dn_charge_train).

   * - S5
     - At 125 C a source with vgs - Vth = -60 mV and vds = 40 mV meets
       vds - (vgs - Vth) >= 0.1 V, yet carries about 70% of its saturated
       current.
     - medium
     - The saturation rule is vds - max(vgs - Vth, 0) >= 0.1 V, which is
       the reference's rule above threshold.
     - tests/test_problem.py: a device 60 mV below threshold with vds =
       99 mV fails the rule and passes the plain form, and one with
       vds = 101 mV passes. The rule is not yet applied to a circuit
       (lompar:fronts:mismatch_window).

Findings 1 to 11 come from the first review. S1 is case 1 of the second
review, which was run on the output stages and held. S5 is case 5 of the
second review, whose fix is in the rule constructor of the problem form.
