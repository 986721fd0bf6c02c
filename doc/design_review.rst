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
     - Static cascode gates. Triode switches at the cascode drain steer
       the current to OUT or DUM, make-before-break.
     - Stage level: stage_pulse rows dn_stage_charge_rest and
       up_stage_charge_rest at 21 corners after extraction (met, 49.6 fC
       to 50.3 fC and 48.9 fC to 49.5 fC). Block level: rows up_charge
       and dn_charge on benches/pulse.sp (50.8 fC to 53.6 fC) and
       bias_train_shift (at most 0.028 mV after each train of twenty), at
       21 corners on the schematic; each waits for the layout in
       signoff/pending.
   * - 2
     - The net-charge row passes a pump that delivers no charge, and a
       negative net charge meets a lone maximum.
     - high
     - q_net_fc is printed as a magnitude. Lone 1 ns UP and DN pulses must
       each deliver 45 fC to 55 fC.
     - benches/pulse.sp at 21 corners on the schematic (net charge at most
       3.05 fC, lone charges 50.8 fC to 53.6 fC). tests/test_benches.py
       runs its measurements on a stand-in of 50 uA and 48 uA for exactly
       1 ns, which gives 50.0 fC, 48.0 fC and 2.0 fC of net charge with
       its sign, and with the currents swapped -2.0 fC.
   * - 3
     - The UP source runs in weak inversion, where a 40-sample Monte Carlo
       gives a 3-sigma mismatch of 9.3% against 6%, and no rule bounds it.
     - high
     - A random-mismatch sizing rule (Pelgrom, from operating-point gm/I)
       on both fronts, with units wider than 20 um drawn as fingers.
     - Row random_mismatch(pump) of blocks/charge_pump/problem.py at 21
       corners, met with 0.17% to spare at sf_1v62_m40 (`make rules`).
       tests/test_charge_pump_sim.py holds sigma_est within 20% of the
       300-sample `make mc` (1.227% against 1.100% at tt, 1.489% against
       1.339% at sf_1v62_m40), and row mismatch_mc gives 4.40% on the
       schematic (charge_pump:spec:mismatch_mc waits for the layout).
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
     - tests/test_charge_pump_sim.py at tt: forward differences of a
       width, a length, a bias resistor, an OTA width and a window edge
       at steps of 1e-3 and 2.5e-4 agree within 5% at dn_source_l =
       0.7 um, and keep their sign at 0.5 um. A length passed as a .param
       is binned up to about 2 nm above the kit's edge (0.5 um reads as the
       lower bin until 0.5015 um), so a size within 5 nm of an edge is
       differenced downwards, and `lompar rules` names every size that
       sits on an edge. tests/test_evaluate.py refuses a figure of fewer
       than 12 digits.
   * - 7
     - A front takes about 135,000 corner runs, four times the estimate.
     - medium
     - The budget is restated, starts run concurrently, output voltages use
       operating points, and every point logs its batches and time.
     - fronts/charge_pump/window/log.txt logs every Jacobian, trial point
       and solve of front A with its corners, vector-corners, wall time and
       simulator CPU; the budget is restated from its counts in datasheet
       section 6.8.3. The front is not finished
       (lompar:fronts:mismatch_window).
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
     - benches/ac.sp at 21 corners on the schematic: 9.72 pA/rtHz to
       10.69 pA/rtHz against the 10 pA/rtHz stretch row, which is not
       met. `make noise` splits it at tt: PMOS diode and feed 7.31, DN
       sources 6.57, UP sources 3.22 pA/rtHz. tests/test_ac_hand.py
       compares the bench with 4 k T (2/3) gm of one transistor. After
       extraction it waits for the layout.
   * - 10
     - A net charge moves 1.6% between reltol 1e-4 and 1e-6, so a 1%
       comparison fails on solver noise alone.
     - medium
     - Absolute tolerances for difference figures, `--schematic`, and the
       same simulator options.
     - tests/test_charge_pump_sim.py compares the evaluator with
       `signoff sim signoff/charge_pump.toml dc --schematic` at tt, with
       currents within 1%, mismatch within 0.05 points, DUM error and
       offset within 0.05 mV. The transient benches keep the sign-off's
       own solver settings, because the UP overlap at ss_1v62_m40 moved
       from 147.8 ps to 159.4 ps at reltol 1e-6.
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
     - First a bleed of about 1 uA on each cascode source. Superseded by
       T1, whose drain-side steering leaves no idle node, so the bleed is
       gone.
     - Held before the fix: 36.7 fC from rest against 47.2 fC in a train
       (DN, tt, schematic, `make study` of commit 3c83044). Rows
       dn_stage_rest_loss and up_stage_rest_loss bound the difference to
       1 fC at 21 corners after extraction (met without bleed, 0.58 fC
       and 0.81 fC). Block level: rows up_charge_train and
       dn_charge_train on benches/pulse.sp, the last pulse of each train
       of twenty against 45 fC to 55 fC (51.3 fC to 53.0 fC on the
       schematic).
   * - S2
     - The random mismatch rule is sized at tt, but gm/I of a weakly
       inverted device is 1.2 to 1.3 times higher at -40 C, so a point
       that just passes at tt reaches about 7.1%.
     - high
     - The rule is evaluated at every corner, and row mismatch_mc runs its
       40 samples at each of the 21 corners.
     - Row mismatch_mc on benches/dc.sp, 40 samples at each of the 21
       corners on the schematic: mean plus and minus three sigma within
       4.74% (charge_pump:spec:mismatch_mc waits for the layout). `make mc`
       runs 300 samples at tt and at sf_1v62_m40, the worst corner of the
       40-sample row (4.30% against 4.40%). The sizing rule is evaluated at
       each corner with that corner's gm/I, and is worst at sf_1v62_m40
       (`make rules`).
   * - S3
     - Front B lets the pump current run from about 20 uA to 80 uA, but the
       absolute charge rows pin it to 45 uA to 55 uA.
     - medium
     - On front B each lone-pulse charge must lie within 10% of that
       point's own current times 1 ns.
     - Not built (lompar:fronts:mismatch_current).
   * - S4
     - Nothing says who makes the make-before-break overlap, and a PFD whose
       complements come one inverter late lets a pulse deliver up to 70 fC.
     - medium
     - The charge pump takes UP and DN only and makes the overlap with a
       steering driver of its own.
     - Stage level: rows dn_stage_charge_skew and up_stage_charge_skew,
       with the complement 80 ps late and 80 ps early, at 21 corners
       after extraction (met, 47.5 fC to 51.5 fC and 47.2 fC to 51.4 fC).
       Block level: cp_driver makes both gate pairs from UP and DN, and
       benches/pulse.sp drives UP and DN alone with 50 ps edges. Rows
       dn_overlap and up_overlap hold the full-on overlap of each pair
       between 10 ps and 150 ps at every edge (19.9 ps to 147.8 ps on the
       schematic at 21 corners).
   * - S5
     - At 125 C a source with vgs - Vth = -60 mV and vds = 40 mV meets
       vds - (vgs - Vth) >= 0.1 V, yet carries about 70% of its saturated
       current.
     - medium
     - The saturation rule is vds - max(vgs - Vth, 0) >= 0.1 V, which is
       the reference's rule above threshold.
     - tests/test_problem.py: a device 60 mV below threshold with vds =
       99 mV fails the rule and passes the plain form, and one with
       vds = 101 mV passes. tests/test_charge_pump_problem.py holds the
       charge pump's rows to the same form, and `lompar rules
       blocks/charge_pump` applies it to every source, cascode and bias
       transistor and to the OTA's current sources at 21 corners.

   * - T1
     - Steering at the source side of two cascodes leaves the idle
       cascode source 0.1 V to 0.18 V away from its conducting level, and
       every switch event shares charge with it. After extraction a pulse
       gave 43.6 fC (DN) and 59.8 fC (UP).
     - high
     - One static cascode for each source, with the switch pair at its
       drain steering to OUT or DUM, and no bleed.
     - Rows dn_stage_charge_rest, up_stage_charge_rest,
       dn_stage_rest_loss and up_stage_rest_loss at 21 corners after
       extraction (met). `make study` gives the charge through each
       switch in each part of a pulse.
   * - T2
     - A switch gate line beside a bias net kicks the bias for the whole
       pulse. DNB beside NBIAS (4.1 fF) took about 4.5 fC off a DN pulse.
     - high
     - No switch gate line runs beside a bias net without a grounded shield
       between them. The switch gate trunks lie right of the tap ring and
       the bias trunks left of it, a rail bar runs under the band of the
       cascode and the switches, and a rail wall stands between them.
     - `make coupling` (layout/coupling.py on Magic's extraction) fails
       above 0.1 fF for any pair, and reads 0.000 fF for every pair of
       both stages. The test of the drawn GDS in
       tests/test_output_stage.py finds no switch gate edge within 2 um
       of a bias edge on the same layer without a rail shape between.
   * - U1
     - During each overlap OUT and DUM are joined through about 600 ohm,
       so DUM's tracking error becomes net charge (13.5 fC for 30 mV).
     - high
     - DUM tracking and the driver's overlap are sizing rules at the window
       edges and centre, and the OTA covers the whole window.
     - Rows on benches/dc.sp and benches/ota.sp at 21 corners on the
       schematic: dum_tracking at most 0.20 mV against 3 mV, ota_offset
       within 4.1 mV against 6 mV (three sigma of 40 samples a corner) and
       ota_phase_margin at least 65.0 deg against 60 deg. Each waits for
       the layout in signoff/pending. Rows dn_overlap and up_overlap cap
       the full-on overlap at 150 ps, and net_charge is measured at 0.45
       V, 0.9 V and 1.35 V (at most 3.05 fC on the schematic).
   * - U2
     - At the drain a single-type switch cannot drop 20 mV at both window
       edges, so a 20 mV rule at both has no feasible point.
     - medium
     - The switch drop is judged only at the edge where its stack is tight
       (DN at 0.45 V, UP at 1.35 V), and rows dn_stage_current_edges and
       up_stage_current_edges bound the output current at each edge to 1%
       of its value at 0.9 V, a share of the 3% mismatch budget.
     - stage_dc rows at 21 corners after extraction (met, current within
       -0.17% and -0.73%, drop 16.1 mV and 18.8 mV). The saturation rule
       in both steering states waits for the circuit problem
       (lompar:fronts:mismatch_window).
   * - U3
     - A three-sigma from 40 samples has a relative standard error of about
       11%, so a point on the rule's limit fails the 40-sample row for about
       one seed in five.
     - medium
     - The rule is 1.26 x 3 sigma_est + systematic <= 6%, and the estimate
       is checked against 200 samples outside CI.
     - `make mc`: 300 samples gave 3.42% at tt and 4.30% at sf_1v62_m40,
       against 3.50% and 4.40% from the first 40, the sign-off's seeds.
       Row random_mismatch(pump) of the sizing problem carries the 1.26
       factor (tests/test_charge_pump_problem.py, a case just past 6% with
       the systematic part of either sign).
   * - U4
     - The front budget leaves out the pulse bench, whose full sequence
       would cost about 39 CPU-hours a front.
     - medium
     - The optimiser uses a short pulse bench without trains, and the full
       bench runs at each solution and in the sign-off.
     - benches/pulse_short.sp (lone UP, lone DN and simultaneous pulse at
       0.9 V) is the optimiser's bench. tests/test_pulse_short.py requires
       its figures to equal those of the full bench within 0.2 fC at tt.
       One run took 1.5 s against 8.8 s for the full bench. The front
       budget restated from it waits for the circuit problem
       (lompar:fronts:mismatch_window).

   * - V1
     - The drawn stages and the OTA's gate already exceed what the area
       row leaves, so the designer's start can be infeasible and no solve
       can start.
     - high
     - A phase-one solve for an infeasible start, and the designer's
       sizing meets every row at 21 corners.
     - The phase-one solve is built (lompar/nbi.py), and
       tests/test_solve.py runs it on tests/cases/nbi/infeasible_start.toml,
       which starts outside the circle and ends with every point within
       1e-4 of the front (7.3e-8 in the run of datasheet section 4.6). tests/test_nbi.py runs it on a case that no
       sizing meets, where the run stops with the least violation and its
       row. `lompar rules
       blocks/charge_pump` at 21 corners: 220 of 221 rules are met, and
       area(core) misses by 4587 um2 (9587 um2 by the area model). The
       stages, bias network and driver take 3888 um2 with every size of
       front A at its least, which leaves less than the two Miller
       capacitors need, so front A is computed without the area row and
       reports the area of each point (charge_pump:spec:core_area and
       lompar:fronts:mismatch_window).
   * - V2
     - At 1.2 s a vector, 64 sizings at 21 corners take about 30 minutes
       on two cores, against 4 minutes budgeted.
     - high
     - CI simulates only the committed front points again and checks
       dominance against the committed scatter.
     - Not built, as no front is committed yet
       (lompar:fronts:validation). `make bench-evaluate` gives 0.844 s a
       vector for the DC rules and 0.918 s for the short pulse bench at
       tt on one thread.
   * - V3
     - Checking the transient rows only at the corners where the landed
       design had them worst leaves out tt and lets a front point fail net
       charge at a corner never run.
     - high
     - The short pulse bench and the OTA bench run at all 21 corners at
       each solution.
     - Every solve of a problem with solution rows simulates them at every
       corner at its solution, and a violated row joins at its own corner
       (lompar/solve.py). tests/test_solve.py holds a late row on the convex
       case to it. Every solve of front A simulated the OTA and short
       pulse benches at all 21 corners at its end, and none of their rows
       failed (fronts/charge_pump/window/log.txt). The four points of front
       A so far were run through the dc, pulse and ota benches at 21
       corners by blocks/charge_pump/front_check.py, and each meets all 14
       rows (fronts/charge_pump/window/check.csv); the three inner points
       are not solved yet (lompar:fronts:mismatch_window).
   * - V4
     - The sensitivity re-solve repeats the whole solve and can move to
       another corner or minimum.
     - medium
     - The re-solve starts from the solution with its trust radius, BFGS
       matrix and Jacobian corners, and every trial point is simulated at
       all corners.
     - Built (lompar/sensitivity.py with the solver of lompar/solve.py).
       Every analytic case passes its re-solve checks from the solution,
       with errors of 0.20% or less (datasheet section 4.6). On front A's
       first two NBI points 13 of 24 checks agree within 20% and every
       sign agrees. With some 15 active rows and bounds against 15
       variables the multipliers are nearly degenerate, and a
       perturbation of a hundredth of a scale moved the re-solve to
       another active set (datasheet section 6.8.2,
       lompar:fronts:mismatch_window).
   * - V5
     - A reset and four operating points cost at least 0.84 s a vector,
       above the 0.6 s goal.
     - medium
     - The loop of alterparam and reset is kept, and the goal is a
       benchmark.
     - `make bench-evaluate`, batch of 18 at tt on one thread: 0.844 s a
       vector for the DC rules (loading 0.343 s once, reset 0.144 s,
       analyses 0.688 s) and 0.918 s for the short pulse bench. One sweep
       visits all nine points of the rules, and Newton is given up after
       20 iterations. Every sweep point still ends in gmin stepping with
       the OTA in the loop, and the sweep took 0.17 s with an ideal
       follower in its place, so the 0.6 s goal is not reached
       (datasheet section 6.3).
   * - W1
     - The bin-edge rule refuses the committed sizing, whose 21 sizes in
       19 groups sat on interior bin edges, and the boxes' own bounds.
     - high
     - The rule covers interior edges only. The sizing reader refuses a
       size within 5 nm of one, box bounds on an edge sit 10 nm inside
       it, and the committed sizes moved 10 nm above their edges.
     - tests/test_sizing.py (sizes 4 nm from a length and a width edge
       refused with the size and the edge, the least sizes accepted).
       `make rules` on the moved sizing meets 226 of 227 rules at 21
       corners and misses the area row, which stands in
       signoff/pending. The second simulation agrees within 1.7e-8 mV
       at tt, ss_1v62_125 and ff_1v62_m40 (datasheet sections 6.6 and
       6.7).
   * - W2
     - The area row and the offset at V_lo make every start infeasible,
       and an area minimum with the area as a row ends in phase one with
       no active-constraint table.
     - high
     - The least-area problem takes the core area as its objective and
       leaves the area row out, and the offset is a row at V_lo, the
       centre and V_hi with the OTA whose idle pair costs no offset.
     - `lompar rules blocks/charge_pump` on the designer's sizing meets
       243 of 244 rules at 21 corners, the offset rows at V_lo among
       them (0.017 mV to spare), and misses only the area row. The
       least-area run is in fronts/charge_pump/area/log.txt (datasheet
       section 6.9). tests/test_minimum.py checks the active table of a
       minimum against a closed form (-0.5 within 1%), and the area row
       stands in signoff/pending (charge_pump:spec:core_area).
   * - W3
     - A phase-one solve that cannot reach feasibility ran to the solve's
       own limit, and the hypercube starts of a circuit problem are mostly
       infeasible, so the front budget was understated about three times.
     - high
     - Phase one has its own limit of 5 Jacobians and ends infeasible when
       one Jacobian cuts its largest violation by less than a tenth. The
       further starts of a problem with its own start move it by 1% to 3%
       of the box.
     - tests/test_solve.py: the infeasible case's phase-one solves end
       within 5 Jacobians, the progress rule just either side of a tenth,
       and the perturbed starts of tests/cases/nbi/infeasible_start.toml
       within 1% to 3% of its start with a fixed seed. The front log gives
       the Jacobians and trial points of every solve
       (fronts/charge_pump/window/log.txt).
   * - W4
     - pfet_01v8_lvt has no model below L = 0.35 um, yet every length's
       box started at 0.15 um.
     - medium
     - Each device's box starts at its own model's least length and
       width, read from the model file.
     - tests/test_charge_pump_problem.py (an UP source in pfet_01v8_lvt
       gets a box from 0.35 um) and tests/test_sizing.py (a
       pfet_01v8_lvt at 0.3 um refused with the device and its least
       length). A trial point that fails to simulate is a rejected step
       and halves the radius (lompar/solve.py), and
       tests/test_nbi.py makes the first trial point of an NBI point
       fail, after which the point is still solved to the same place.
   * - W5
     - A resumed front lost the warm start that each point carries, so a
       committed front would depend on where a run was stopped.
     - medium
     - checkpoint.json keeps the trust radius, BFGS matrix and Jacobian
       corners of every finished point and the last iterate of every
       solve, and --resume restores them.
     - tests/test_solve.py stops a run of the two-corner case after its
       third point, resumes it, and requires every point to equal an
       uninterrupted run within 1e-6.

Findings 1 to 11 come from the first review. S1 to S5 are the cases of the
second review, raised from the plan and the specification. Case 1 was run
on the output stages and held, and the fixes of the other four are in the
architecture, with their tests owed by the parts named above. T1 and T2 come
from the first layout, U1 to U4 from a review of the drain-side
steering, V1 to V5 from a review of the circuit fronts before the
first one, and the W rows from a review of the trust-region solver and the
area plan.
