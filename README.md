# lompar

## 1 Design

lompar sizes SKY130 analog blocks by normal-boundary intersection, maps the Pareto trade-offs of a block, and carries a chosen sizing through layout and sign-off. Its first block is the charge pump of a PLL for clock IP that must hold from 1.62 V to 1.98 V and from -40 C to 125 C.

The optimiser computes the individual minima and an evenly spread Pareto front of any problem that supplies objectives and rules at a batch of parameter vectors, following "Performance Trade-off Analysis of Analog Circuits By Normal-Boundary Intersection" (section 3.3). It lists the rules that hold each front point with their sensitivities, and computes the weighted-sum and constraint-method fronts beside it. It is proved on five analytic fronts (section 4). The charge pump's first sizing problem, UP/DN mismatch against output window, is written with its sizing rules at the 21 corners, and the designer's sizing meets every electrical rule of it but not the area row (section 6). Its front is under way and has no point yet, and its first solve lowered the worst mismatch from 0.52% to 0.02% at 21 corners as the window shrank (section 6.8).

The charge pump sources and sinks 50 uA at OUT through cascoded mirrors. Each source transistor group drives one static cascode, and a pair of triode switches at the cascode drain (node Y) steers the current to OUT or to a dummy node DUM, which the block holds at the OUT voltage. The source and its cascode therefore carry the full current at all times, and only Y is switched, between two nodes at the same voltage. The UP and DN output stages are drawn and pass DRC, LVS and extraction, and every stage row is met at 21 corners after extraction (section 8). The bias network, the OTA that holds DUM and the steering driver are written as schematics, and every DC and pulse row of the block is met on them at 21 corners (section 5). The top cell is not drawn yet, and every item still open is listed in signoff/pending.

## 2 Set-up

Two commands do all the set-up on a fresh machine with the tools of section 3. The first runs the main job, which computes the front of the convex analytic case, its embedded default, with its active rules, sensitivities, baselines and spacing, and writes them to build/fronts/convex. The second installs the Python environment and runs the tests.

```
make front
make test
```

Both create a virtual environment in .venv on first use. `make signoff` draws the views that exist and signs them off. `.ci/run` runs the tests, builds every netlist and layout, runs `signoff run signoff/charge_pump.toml` whole and prints signoff/pending.

## 3 Tools

The project needs the tools listed in the table below on PATH, and PDK_ROOT must point at a folder that holds sky130A.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, see below |
| ngspice | every simulation |
| magic, netgen | extraction and LVS inside signoff |
| klayout | DRC inside signoff |
| python3 (3.11) | generators, tests, optimiser |

`signoff` is the sign-off command of this machine, and nothing in the project reimplements its checks. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

The Python packages are numpy, scipy (1.15 or later), matplotlib and klayout, with pytest for the tests. All are installed from PyPI as named, and each is imported by the project.

## 4 Optimiser

### 4.1 Problem form

A problem holds named parameters with a box, two or more named objectives, each minimised or maximised, and named rule rows of the form c(p) >= 0. Sizing rules, box constraints and specifications all take that form. A row of a problem with corners is named RULE(DEVICE)@CORNER. Parameters reach the solver scaled to [0, 1]. A size (a width, a length or a resistor length) is scaled by the logarithm of its box, so that one step changes a device's W/L by the same ratio wherever it stands, and a voltage linearly. The analytic cases scale linearly unless a parameter asks for `log = true`. Objectives and rules are divided by their own scales, and gradients come from forward differences, all m points of one Jacobian in one batch. The step is the problem's own (1e-3 by default, 1e-7 in the analytic cases). A value that is missing or not finite is an evaluation error and never a zero.

The saturation rule is vds - max(vgs - Vth, 0) >= 0.1 V, from magnitudes. Above threshold it is the reference's rule. Below threshold it asks vds >= 0.1 V, because a negative overdrive would add margin that a weakly inverted device does not have.

### 4.2 Solver

Every solve (an individual minimum, a lexicographic step, a phase-one solve, an NBI point, a sensitivity re-solve and a baseline point) takes trust-region steps, in lompar/solve.py. At each iterate the rows and objective pieces are linearised from one Jacobian, and the objective of the solve (the epigraph variable z of a minimum, -t of an NBI point, the largest violation in phase one) gets a quadratic term B, a damped BFGS approximation of the Lagrangian's Hessian from the Jacobians of successive iterates. SLSQP solves that model inside a box of radius r about the iterate, which costs no simulation. When the linearised rows have no point inside the box, a linear program finds the least sum of violations, and the step takes the best objective with no row worse than that.

The trial point is simulated at every corner and accepted when an exact-penalty merit, the objective plus a weight times the sum of the scaled row violations, falls by at least a tenth of what the model predicted. The weight is twice the model's largest multiplier and at least 1, and it is raised tenfold while a step that mends a row predicts no decrease. The merit counts violations within a row's tolerance as well, because a merit that ignored them rated a step that mends such a row as no gain, and the analytic cases stalled there. Where rows declare a measured noise, twice the weight times the noise is added to both sides of the ratio, so that a step below the noise is judged by the model. After an accepted step that reached the box's edge with a ratio above 0.75, r doubles up to 0.5, and after one that stopped inside the box with a ratio within 0.25 of 1, B halves, because B then holds the steps back (on front A's first minimum the BFGS term had grown to eigenvalues of 14 and its steps to a tenth of the radius, section 6.8.1). A rejected step first gets one second-order correction (the model solved again with each row shifted by its curvature along the step, one more trial point and no Jacobian), and after that r halves and the model is solved again from the same Jacobian. A trial point that fails to simulate is a rejected step. Only a start that fails to simulate fails the point. An accepted trial point is the centre of the next Jacobian, so its values are not simulated again. r starts at 0.05.

A solve ends, with every row met within its tolerance at every corner, when the step falls below xtol, when the predicted decrease falls below the least decrease, when the decrease lies below the rows' noise and the step moves no binding row by more than its tolerance, or when three Jacobians gained less than the least decrease between them, as at a kink of a row. The analytic cases take xtol 1e-8 and a least decrease of 1e-10, and the charge pump the plan's 1e-3 and 1e-4. A solve is limited to 30 Jacobians and 60 trial points, and a phase-one solve to 5 Jacobians, after which it ends infeasible as soon as one Jacobian cuts its largest violation by less than a tenth. A point that reaches a limit is written as failed with the count. The multipliers of the active rows are those of the last model solve. Where the shrunk box holds the last step, they come from the same model solved with the first radius, because a box that holds the step leaves the multipliers to the box.

On a problem with corners every iterate and trial point is simulated at every corner, so a corner can never violate a row unseen. A Jacobian is formed only at the corners where some row or objective piece lies within a tenth of its scale of its limit (for an objective piece, of the epigraph variable or of the quasi-normal bound, which is its worst corner's value). A row that is the same at every corner, such as the window width, picks no corner. A corner that comes within that margin at a rejected trial point joins the Jacobian of the iterate before the model is solved again. `--all-corners` forms every Jacobian at every corner instead.

A problem may also hold rows of costly benches, which are simulated at every corner at the end of each solve and never in a Jacobian until a solution violates one. That row then joins the solve, at its own corner, and the solve goes on, at most three times, after which the point fails with the row named.

A circuit problem names the model bin edges inside each parameter's box. An iterate within one step of such an edge keeps that parameter on its own side of it, as a bound of the step, and the active-constraint table lists an edge bound that holds the point as edge_lower or edge_upper with the edge.

### 4.3 Front

`lompar front CASE` takes a case file (.toml) or a block folder that holds problem.py, and `--front NAME` chooses one of a block's fronts. The steps follow the reference's sections 3.3.2 and 3.3.3.

1. Each objective is minimised alone from several starts, and the best feasible result is kept. An analytic case uses 8 starts of a fixed-seed Latin hypercube. A problem with a start of its own (the designer's sizing of a circuit) takes it first, and its further starts move every parameter of it by 1% to 3% of the box, with a fixed seed, because hypercube starts in a box of 14 sizes are mostly infeasible. A start that violates a row at any corner is first moved by a phase-one solve, which minimises the largest scaled violation over every corner towards 0.05 of a row scale inside the rules. A start whose phase-one solve ends infeasible is followed by the next, and when every start fails the run stops with the least violation reached and its row.
2. The other objectives are then minimised in turn, from the next one round to the one before, with the objectives already minimised held at their minima (the lexicographic step). Taken cyclically, the minima of a problem whose minima are not unique each reach a vertex of their own. When a step fails from the best start it is tried from the next feasible start. A minimum whose step fails from every start is written as weak, and the run warns that f_max may be wrong.
3. f_min, f_max, the normalisation and F follow equations (9) to (12), and n~ = -F 1 follows equation (14). An objective whose range over the minima is below 1e-9 of its magnitude stops the run with an error that names the objectives, and no front is written.
4. The weights follow equation (16). Each NBI point maximises t, with the equality of equation (15) for a problem without corners. With corners every corner's normalised value must lie below the point on the quasi-normal, and a point where no corner of an objective meets it is reported as weakly Pareto.
5. The points are solved inward from both individual minima, each from the nearest solved point, whose p, t, trust radius, BFGS matrix and Jacobian corners it carries over as in section 3.3.3 of the reference. A radius that shrank at the end of the neighbour's solve is raised to 0.05, because the next point lies a weight step away.

The settings that a problem file gives override the defaults, and the command line overrides both (`--jacobians`, `--trials`, `--starts`, `-k`, `--seed`). A point that fails is written as failed with its reason, and the sweep goes on. Every point is appended to front.csv as soon as it is known. checkpoint.json keeps, for each finished point, its scaled parameters, t, trust radius, BFGS matrix and Jacobian corners, and for each solve its last accepted iterate in the same form. `--resume` keeps the points already in front.csv, warm-starts the next point from the checkpoint, and continues a solve under way from its last iterate, so that a stopped and resumed front equals an uninterrupted one (tests/test_solve.py stops a run after its third point and requires 1e-6). log.txt gets a line for every Jacobian of every solve, with its corners, radius, objective and largest violation, a line for every rejected trial point and correction, and a closing line for each solve with its Jacobians, trial points, vector-corners, Jacobian corners, wall time and simulator CPU time. A block's problem also prints these lines as it goes. The columns of front.csv are listed in the table below.

| Column | Content |
|---|---|
| point, kind | index of the weight vector, minimum or nbi |
| w_NAME | weight of each objective |
| t | distance along the quasi-normal, normalised |
| objective names | worst case over corners, in the objective's own sign and unit |
| parameter names | sizing in the parameters' own units |
| status | pareto, weak or failed |
| jacobians, trials | Jacobians and trial points of the point's solves |
| vectors | vector-corners simulated for the point, every bench |
| corners, transient | corners of the last Jacobian, and the rows of costly benches that joined the solve |
| message | reason for a failure, or the starts used by a minimum |

`lompar minimum CASE --objective NAME` solves the individual minimum of one objective alone, as step 1 does, and writes minimum.csv, active.txt, active.csv, log.txt and checkpoint.json, and for a block the sizing of the minimum (minimum.toml, every size on the 5 nm grid). A problem that marks itself single may have only that objective, and `lompar front` refuses it. The active table gives every row and bound that holds the minimum with the objective's change for one unit of it relaxed, from the multiplier of the last model solve of the objective itself, so a negative change is what relaxing the row would save. tests/test_minimum.py holds the change to the closed form of tests/cases/nbi/minimum.toml (-0.5) within 1%.

A size that a model bin edge holds stays on its own side, as section 4.2 gives. `--crossings N` allows N rounds after the minimum, each of which moves every size held by an edge whose multiplier says the objective would fall past it to the far side of the edge (by the problem's edge guard), runs phase one if a row breaks, and solves again. The rounds stop when no edge holds the minimum at a cost or a round gains nothing, and the best minimum is kept. tests/test_minimum.py starts a case above an edge at p1 = 0.7, whose first minimum stops at 0.71 and whose first round reaches the free minimum of 0.5.

### 4.4 Active rules and sensitivities

At each NBI point the multipliers of the rows are those of the last model solve, in SciPy's sign, whose rows are the quasi-normal bounds (or the equalities of equation (15)) and the rules with a Jacobian at the point. The multiplier of a bound that holds is recovered from stationarity, as the gradient of the goal less the sum of each row's multiplier times its gradient, on that parameter. Where the multipliers leave a residual above 0.05 on the free parameters and t, they are refitted to stationarity over the rows that hold, by bounded least squares, and the point's message says so.

A row is active when its multiplier exceeds 1e-3 of the largest at the point and its value lies within max(10 ftol, the rule's measured noise), which is 1e-5 of the rule's scale with the default ftol of 1e-6. A row within tolerance with a smaller multiplier is weakly active. A large multiplier on a row that does not hold marks the point as unconverged. The sensitivity of objective i to rule j follows equation (21), in the objective's own unit and sense per unit of the rule, where dt*/d eps_j is minus SciPy's multiplier. A bound's sensitivity is per unit of the parameter at the point, through the slope of its scaling. Each one is checked by solving the point again from its own solution, with its trust radius, BFGS matrix, Jacobian corners and joined rows, and the row held check_step of its scale tighter (1e-3 by default). The change must agree with the prediction within 20% and in sign. An edge bound gets no check, because no design moves a bin edge. A point read back with `--resume` is solved once more from itself, to recover its multipliers.

`lompar front` writes active.csv and active.txt, with a row for each rule and objective and a column for each NBI point as in Table 1 of the reference, and sensitivity.csv with every check. The individual minima are not solutions of equation (15) and have no column.

### 4.5 Baselines and spacing

The weighted sum of equation (6) is solved on the normalised objectives with the same weights as NBI. The constraint method of equation (7) minimises the first objective with each of the others held below k - 1 bounds evenly spaced between the individual minima. Both write the front format, to weighted_sum.csv and constraint.csv, and a bound that cannot be met is written as infeasible and never plotted or counted. For each front, spacing.txt gives the gaps between neighbouring points in normalised objectives, the ratio of the largest to the smallest, and every point whose gap to its nearest neighbour is below a quarter of the mean gap, which is reported as clustered. compare.png overlays the three fronts.

### 4.6 Analytic cases

Five cases with known fronts and known sensitivities are kept in tests/cases/nbi and are listed in the table below. The figures come from `lompar front tests/cases/nbi/NAME.toml` with the default settings (k = 6, 8 starts, ftol 1e-6, xtol 1e-8, least decrease 1e-10). The distance is that of the farthest of the seven points from the known front in normalised objectives, and the sensitivity error is the largest relative difference between a predicted sensitivity and the re-solve.

| Case | Front | Active rows | Largest distance | Sensitivity error | Jacobians per NBI point |
|---|---|---|---|---|---|
| convex | lower-left quarter of the unit circle about (1, 1) | circle | 7.3e-8 | 0.032% | 5 to 9 |
| nonconvex | f2 = 1 - f1 + 0.06 sin(2 pi f1), beyond the hull for f1 below 0.5 | bulge | 7.8e-9 | 0.032% | 4 |
| two_corner | upper envelope of circles about (1, 1.2) at corner a and (1.2, 1) at corner b | circle@b below f1 = 0.4, circle@a above | 4.2e-6 | 0.034% | 4 to 8 |
| knee | f2 = (exp(-20 f1) - exp(-20)) / (1 - exp(-20)) | knee | 4.7e-9 | 0.20% | 4 to 8 |
| bound | convex front lowered by 0.2, with f2 falling in p3 up to its box | circle, upper_bound(p3) | 6.9e-8 | 0.034% | 5 to 9 |

The same runs print the largest relative difference of a predicted sensitivity from the case's closed form, which is 1.4e-6 or less in every case. The individual minima take 41 to 128 Jacobians each, over their 8 starts, phase-one solves and the lexicographic step. Most of them go to the lexicographic step of a minimum that lies where a circle touches a box bound: the held objective leaves a sliver whose width is the square root of the hold, which the linearised rows approach only by halving. tests/test_sensitivity.py repeats the convex case with 1e-5 of uniform noise on the circle rule and a forward step of 1e-3, as a circuit problem would have. It requires the circle rule at every point, sensitivities within 5% of the closed form, and every re-solve check to pass.

Three more cases prove the parts that circuit fronts need, and tests/test_solve.py holds each to its figures.

| Case | What it holds | Result |
|---|---|---|
| eight_corner | eight corners; the rule is held by corner k5 over the middle and by k4 or k6 at the minima, and the worst corner of f1 (k0 or k1) and of f2 (k2 or k3) changes along the front | points within 3.9e-7 of the solve with Jacobians at every corner in normalised objectives; 2650 vector-corners against 4392 for the seven points, and 264 against 384 for the five NBI points alone, whose last Jacobians took four or five of the eight corners |
| sphere | three objectives outside the unit sphere, so the front is an octant of its surface and the minimum of each objective alone is a whole disk | 15 points on the sphere within 6.7e-9, the three minima at the vertices; with the lexicographic step made to fail, every minimum is weak and the run warns that f_max may be wrong |
| infeasible_start | the convex case from its own start (1.9, 1.9) outside the circle, with no other start | a phase-one solve at each minimum, then all seven points within 7.3e-8 of the quarter circle |

The counts are the vectors column of front.csv from `lompar front tests/cases/nbi/eight_corner.toml` and the same command with `--all-corners`, which print 2814 and 4632 vector-corners for the front with its sensitivity checks. A test also lets the lexicographic step fail once, after which it succeeds from the next start and the minimum stays Pareto, another holds a row of a costly bench (p1 + p2 >= 0.7 on the convex case), which joins only at the middle points, where a solution violates it, and another makes the first trial point of an NBI point fail to simulate, after which the point is still solved to the same place.

The spacing of the three fronts is given in the table below, as the ratio of the largest to the smallest gap with the number of clustered points, from the same runs.

| Case | NBI | weighted sum | constraint method |
|---|---|---|---|
| convex | 1.24, none | 1.63, none | 3.45, none |
| nonconvex | 1.01, none | infinite, 6 | 1.35, none |
| two_corner | 1.23, none | 1.48, none | 3.86, none |
| knee | 1.35, none | 16.1, 4 | 5.49, none |
| bound | 1.24, none | 1.63, none | 3.45, none |
| eight_corner | 1.14, none | 48, 3 | 5.18, none |

On the nonconvex case every weighted-sum point falls on an individual minimum or at f1 = 0.75, and none reaches the stretch from 0 to 0.715 that bulges beyond the hull, where NBI places three points. On the knee case the weighted sum puts four points within 0.17 of each other at the knee.

A planted fault, tests/faults/quasi_normal_sign.patch, flips the sign of n~, and the [[fault]] entry quasi_normal_sign requires `make test-nbi` (tests/test_nbi.py and tests/test_sensitivity.py) to fail on it. With 1e-5 of noise the knee case's flat tail makes the knee rule and the bound p2 >= 0 nearly parallel at one point. There the bound's re-solve check passed with one BLAS thread, as `make test` runs, and failed with eight, so the case is kept in tests/test_sensitivity.py as a listed miss that does not gate CI.

## 5 Charge pump

### 5.1 Parts

The block charge_pump joins the parts listed in the table below. Every part is written from blocks/charge_pump/sizing.toml by blocks/charge_pump/netlist.py, and only the two output stages are drawn so far.

| Part | Subcircuit | Function |
|---|---|---|
| bias network | cp_bias | NMOS reference from IREF, 1:5 feed of the PMOS diode, the diode, and the PMOS cascode gate |
| steering driver | cp_driver | make-before-break gate pairs of both stages from UP and DN alone |
| DN output stage | cp_dn_stage | sinks 50 uA from OUT or DUM (section 8) |
| UP output stage | cp_up_stage | sources 50 uA into OUT or DUM (section 8) |
| OTA | cp_ota | holds DUM at OUT over the whole window |

The ports of charge_pump are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground and substrate |
| IREF | input | 10 uA reference current, sunk into the block, at about 0.8 V |
| UP | input | UP pulse from the PFD, CMOS level (pulse width in section 5.4) |
| DN | input | DN pulse from the PFD, CMOS level (pulse width in section 5.4) |
| OUT | output | pump current to the loop filter |

### 5.2 Bias network

IREF enters at the gate of the NMOS reference cascode and drops across rn (res_high_po_0p35, 26 um, about 31 kOhm) to NBIAS, which drives the reference unit. The NMOS sources of the block therefore sit one rn drop, less the cascode's body effect, above ground (0.24 V at tt). The DN stage mirrors the reference 1:5, and a second 1:5 NMOS branch feeds 50 uA into a PMOS diode of five UP units with its own cascode, which the UP stage mirrors 1:1. The PMOS cascode gate PCAS comes from a 10 uA branch through a diode-connected replica of the UP cascode and rp (15.6 um, about 19 kOhm), so the UP sources sit about 0.14 V below VDD. Each resistor length centres the source drains between the saturation limits of the source and its cascode over the 21 corners (section 6.6). That branch's sink has no cascode, because PCAS falls to about 0.15 V at sf, 1.62 V, -40 C. Every reference device is one unit, or a fifth of a stage group, of the stage it biases, so mirror partners share size and drain voltage.

The UP source units stay pfet_01v8. In pfet_01v8_lvt, which would leave the PMOS diode more headroom, the UP current of a stage bench fell by 5.5% at the 1.35 V edge at fs, 1.62 V, 125 C, because the low-threshold device is in deep weak inversion there. The separate PCAS branch keeps the feed of the diode at PBIAS, 0.35 V at sf, 1.62 V, -40 C, which its source and cascode need.

### 5.3 OTA

Two complementary input pairs (pfet_01v8_lvt and nfet_01v8_lvt, L = 3 um) cover the window. Each pair has one steering device gated at VM, about 0.7 V, which takes the pair's tail to the opposite rail once the input leaves that pair's range (MIP3 from the PMOS tail to VSS above VM, MIN3 from VDD into the NMOS tail below it). Only the working pair feeds the folding nodes, so only it, the top sources and the bottom sources enter the offset. The folding currents move with the input level by half a tail in each branch, and the bottom sources carry about 8 uA at V_lo against 3 uA above VM at tt. A folded cascode sums the pairs into a Monticelli class AB output (pfet_01v8_lvt 3 x 10/1.05 and nfet_01v8 3 x 10/1.01). Every current is mirrored from NBIAS.

The two Miller capacitors are stacked on one footprint. CC1 (cap_mim_m3_1, 44.5 um x 19 um) lies between GP on met3 and OUT on met4, and CC2 (cap_mim_m3_2, 44 um x 19 um) between OUT on met4 and GN on met5, so OUT is the plate they share. The lower plate is 0.5 um wider than the upper one to hold a strip of via3 contacts beside it. The hold capacitance on DUM is one pfet_g5v0d10v5 gate of 45/19.5 over an n-well tied to VSS, which lies under both capacitors with its poly and diffusion edges 0.25 um outside their outline (foundry rule capm.10). The gate is thick oxide because a pfet_01v8 gate of that size loads OUT with about 7 pF, which left 55 deg of phase margin at 0.45 V (ff_1v62_m40) in a `lompar rules` run of that sizing, against 61 deg with the thick oxide. OUT stays above 0.45 V, so the gate is in accumulation and nearly linear.

Its rows are given in section 5.6. The loop is deliberately slow (unity gain at 1 MHz to 3 MHz), so the hold capacitance, not the loop, carries DUM through a 1 ns pulse of one pump. On the earlier OTA, with crossover pairs and 180 um2 of thin-oxide hold gate, a bench of the OTA alone with 0.1 pF besides, which is not kept in the project, moved DUM by 15 mV to 16.4 mV at the end of a 1 ns step of 50 uA at the 21 corners. The effect on charge is part of the lone-pulse rows of section 5.7.

### 5.4 Steering driver

The block takes UP and DN alone and makes each switch pair's gates itself, because a PFD that forms the complements with one inverter gives them 60 ps to 100 ps late (design review S4). Each input runs down a chain of minimum inverters. The OUT path conducts while either of two taps one inverter apart on each side of a middle tap is active, and the DUM path opens while the middle tap is, so both paths conduct for one inverter delay at each edge. Both gates of a pair pass the same kind of gate (a NOR for DN, a NAND for UP) and an output inverter, the DUM gate's with its two inputs tied, so the two paths match in delay. A first version, whose OUT path spanned three inverter delays on each side, held the UP switches fully on together for up to 247 ps (ss_1v62_m40).

The rows of the driver are measured at the simultaneous pulse of the pulse bench, at both edges of each pair. A switch is taken as fully on while its gate lies within a tenth of the supply of its on level (0.9 VDD for the nfet DN switches, 0.1 VDD for the pfet UP switches), and the full-on overlap is the time both switches of a pair are fully on. It must be at least 10 ps, so that Y never floats, and at most 150 ps, because OUT and DUM are joined through about 600 ohm meanwhile. A DUM error of 10 mV cost 4.1 fC with 80 ps of overlap (design review U1), so 150 ps keeps the cost of the 6 mV offset row to about 4.6 fC. The effective width of a pulse, the mean of the two gate widths at half the supply, comes out one inverter delay longer than the input. The pulse bench prints it, and its change at the 21 corners is given in section 5.7.

The pulse rows of section 5.7 hold for pulses of 1 ns, and shorter pulses are narrowed by the inverter chains. Each delay inverter is of minimum size (nfet 1.01/0.15, pfet 2/0.15), and its tap also drives gates of the NOR or NAND stage, so its edges are slow. A pulse not much longer than those edges no longer reaches the rail and loses width at every inverter, of which the DN input passes four and the UP input three. A DN pulse of about 100 ps at half the supply at the pin gives no charge into OUT at tt. The PFD puts its reset pulse on both UP and DN at every comparison in lock, so that pulse must be longer than this, or the loop has a dead zone. No run of the project gives the shortest pulse that either input answers.

### 5.5 Supply current

The supply current of each part with both pumps off, from `make branches` (benches/branches.py, which puts a zero-volt source in the VDD pin of each part of the schematic), is given in the table below. The DN stage draws no current from VDD, because it sinks the UP stage's current through DUM.

| Corner | cp_bias | cp_driver | cp_up_stage | cp_ota | VDD in all |
|---|---|---|---|---|---|
| tt | 60.5 uA | 0.0 uA | 50.0 uA | 56.3 uA | 166.8 uA |
| ff_1v98_125 | 60.8 uA | 5.1 uA | 50.1 uA | 64.8 uA | 180.8 uA |
| sf_1v62_m40 | 60.1 uA | 0.0 uA | 49.9 uA | 36.8 uA | 146.8 uA |

The bias network carries 50 uA in the PMOS diode and 10 uA in the PCAS branch. The driver's current at ff_1v98_125 is the leakage of its minimum-size gates.

### 5.6 DC rows on the schematic

benches/dc.sp sweeps OUT from 0.45 V to 1.35 V in 0.15 V steps with UP on alone and with DN on alone, holds it at 0.9 V with both off, and prints the figures of the locked dc rows and of the OTA's tracking and offset rows. The IREF current is fed from a supply of its own, so that the quiescent current is that of VDD alone. benches/ota.sp opens the OTA's loop at INN (1 GH in series, 1 F to an AC source) with both stages on DUM, and gives the follower's DC error (offset_mv) and the phase margin at 0.45 V, 0.9 V and 1.35 V with UP on alone, DN on alone and both off. The results over the 21 corners of the specification on the schematic, from one `signoff run signoff/charge_pump.toml` of the sizing with the steered OTA and the stacked capacitors (SIGNOFF OPEN, every failure pending), are given in the table below. Each row stands in signoff/pending until the top cell is drawn.

| Row | Limit | Worst on the schematic | At |
|---|---|---|---|
| up_current | 45 uA to 55 uA | 49.91 uA (49.91 to 50.08) | sf_1v62_m40 |
| dn_current | 45 uA to 55 uA | 50.02 uA (50.00 to 50.02) | ff_1v98_125 |
| mismatch_window | 3% | 0.52% | ff_1v62_125 |
| mismatch_mc, 40 samples a corner | -6% to 6% | 4.40% | sf_1v62_m40 |
| quiescent_current | 200 uA | 180.8 uA | ff_1v98_125 |
| dum_tracking | 3 mV | 0.047 mV | fs_1v62_125 |
| ota_offset, 40 samples a corner | -6 mV to 6 mV | 3.85 mV | sf_1v98_m40 |
| ota_phase_margin | at least 60 deg | 60.9 deg | sf_1v62_m40 |

The OTA rows are limited from the net-charge row. A difference between DUM and OUT flows into OUT through each overlap of a steering pair, about 0.4 fC a millivolt with 80 ps of overlap (design review U1), so 3 mV of tracking error and 6 mV of offset cost at most about 4 fC of the 10 fC row.

The schematic gives each multi-finger kit device both m and mult. ngspice multiplies the device by m, but the kit scales its random threshold by mult alone, so with m only every finger of a device drew the same threshold and the Monte Carlo read up to √m times too wide (an OTA offset of 10.7 mV against 5.3 mV in an earlier run).

The fault cascode_length_halved halves both stage cascodes. It is not caught: the bias replicas of the cascodes are a fifth of the stage groups, so they shrink with them, and the halved cascodes gave 1.19% of window mismatch on the schematic of the earlier OTA against 0.52% as designed (`signoff sim signoff/charge_pump.toml dc --schematic` on a patched copy), well inside the row's 3%. The entry stays, and the miss stands in signoff/pending.

### 5.7 Pulse rows on the schematic

benches/pulse.sp drives UP and DN alone, with 50 ps edges, and holds OUT at 0.9 V. After the DC operating point it applies a lone 1 ns UP pulse at 20 ns, a lone DN pulse at 60 ns and a simultaneous pulse at 100 ns, then a 25 MHz train of twenty UP pulses and one of twenty DN pulses. Two more transients repeat the simultaneous pulse at 0.45 V and 1.35 V. Each charge is the integral of the current into OUT from 1 ns before the pulse to 20 ns after it (40 ns in a train), less the idle current averaged over the 5 ns before, and the net charge is printed as a magnitude. The transient uses Gear integration. The bias nodes (NBIAS, the NMOS cascode gate at IREF, PBIAS and PCAS) are compared with their DC values 38 ns after the last pulse of each train.

The results over the 21 corners on the schematic, from the same `signoff run signoff/charge_pump.toml` as section 5.6, are given in the table below. Each row stands in signoff/pending until the top cell is drawn.

| Row | Limit | Worst on the schematic | At |
|---|---|---|---|
| net_charge | 10 fC | 3.88 fC | ff_1v62_125 |
| up_charge | 45 fC to 55 fC | 53.41 fC (51.43 to 53.41) | ss_1v62_m40 |
| dn_charge | 45 fC to 55 fC | 53.82 fC (51.32 to 53.82) | sf_1v62_m40 |
| up_charge_train | 45 fC to 55 fC | 53.60 fC (52.13 to 53.60) | ss_1v62_m40 |
| dn_charge_train | 45 fC to 55 fC | 53.89 fC (51.96 to 53.89) | sf_1v62_m40 |
| dn_overlap | 10 ps to 150 ps | 19.9 ps (19.9 to 64.2) | ff_1v98_125 |
| up_overlap | 10 ps to 150 ps | 149.0 ps (43.5 to 149.0) | ss_1v62_m40 |
| bias_train_shift | 1 mV | 0.051 mV | ss_1v98_125 |

The effective pulse width grows by 27.0 ps to 61.7 ps for DN (fs_1v98_125 to sf_1v62_m40, 38.7 ps at tt) and by 25.0 ps to 50.1 ps for UP (ff_1v98_125 to ss_1v62_m40, 33.3 ps at tt), from the sign-off run made before the sizes moved off the bin edges. That is the one inverter delay that the driver adds, and it raises every lone charge by about 3% to 6%.

benches/pulse_short.sp is the optimiser's bench: the lone UP, the lone DN and the simultaneous pulse at 0.9 V, without the trains and the other output voltages. tests/test_pulse_short.py runs both decks at tt on the schematic and requires the short deck's lone charges and signed net charge to equal the full deck's within 0.2 fC. They are the same to all printed digits, because the short deck is the first 140 ns of the full one. One ngspice run at tt took 8.8 s for the full deck and 1.5 s for the short one, on one thread of this machine.

### 5.8 Supply rejection and noise

benches/ac.sp holds OUT at 0.9 V with UP on and DN off, puts a 1 V disturbance on VDD, and reads the pump-current rejection at 1 MHz as 20 log10(I_UP / |i_out|). With DN on as well it runs a noise analysis of the current into OUT, which a current-controlled source turns into volts, and reads the density at 1 MHz. Both rows are stretch rows and gate nothing. Over the 21 corners on the schematic, from the `signoff run signoff/charge_pump.toml` of section 5.6, the rejection lies between 20.6 dB (sf_1v62_m40) and 25.4 dB against 40 dB, and the noise between 9.79 pA/rtHz and 10.23 pA/rtHz (ss_1v98_125) against 10 pA/rtHz. Neither stretch row is met. The rejection fell by about 6 dB with the resizing of section 6.6, and the path is not traced. At DC the rejection is better: at tt, I_UP moved by 0.36% per volt between 1.62 V and 1.98 V at -40 C and by 0.38% per volt at 125 C in the run of section 5.6, which is 49 dB and 48 dB. The path that loses it at 1 MHz is not found yet.

The output noise at 1 MHz at tt by contributor, from `make noise` (benches/noise_budget.py, which sums the squares of ngspice's device contributions by group), is given in the table below.

| Contributor | Noise (pA/rtHz) |
|---|---|
| reference (NMOS reference unit, its cascode and rn) | 0.17 |
| PMOS diode and its NMOS feed | 7.06 |
| PCAS branch | 0.07 |
| DN stage sources | 6.37 |
| UP stage sources | 3.07 |
| stage cascodes | 0.10 |
| stage switches | 0.00 |
| OTA | 0.30 |
| steering driver | 0.00 |
| all, as the analysis gives it | 10.00 |

The reference's noise reaches UP and DN alike and cancels at OUT with both pumps on. Design review finding 9 predicted about 9 pA/rtHz for this topology, and the PMOS diode with its feed and the DN sources carry most of the remainder.

tests/test_ac_hand.py runs the bench on one saturated pfet_01v8 (40/4, its gate 1.3 V below VDD) in place of the block. The rejection read 41.7 dB against 20 log10(I / gds) = 42.1 dB from the operating point, and the noise 1.67 pA/rtHz against sqrt(4 k T (2/3) gm) = 1.38 pA/rtHz. The test requires 2 dB and 25%.

### 5.9 Crossings

`make crossings` runs the dc bench on the schematic at the crossings that the ranges allow and the 21 corners leave out: ss transistors with low resistors and capacitors, and ff transistors with high ones, each at both supply and both temperature extremes. They are the corners of signoff/crossings.toml, a configuration that includes the locked limits and is used outside CI only. Every dc row is met at all eight on the sizing with the steered OTA, as the table below gives.

| Corner | I_UP (uA) | I_DN (uA) | Mismatch over the window | Quiescent current (uA) |
|---|---|---|---|---|
| ss_lowrc_1v62_m40 | 49.87 | 50.00 | 0.43% | 154.9 |
| ss_lowrc_1v62_125 | 49.96 | 50.01 | 0.63% | 164.6 |
| ss_lowrc_1v98_m40 | 49.97 | 50.01 | 0.17% | 165.0 |
| ss_lowrc_1v98_125 | 50.07 | 50.02 | 0.22% | 169.9 |
| ff_highrc_1v62_m40 | 49.95 | 50.01 | 0.22% | 163.2 |
| ff_highrc_1v62_125 | 50.00 | 50.01 | 0.33% | 172.2 |
| ff_highrc_1v98_m40 | 50.00 | 50.01 | 0.09% | 170.7 |
| ff_highrc_1v98_125 | 50.05 | 50.02 | 0.15% | 179.8 |

DUM stayed within 0.042 mV of OUT at all eight, and the OTA's offset with both pumps off within 0.018 mV.

### 5.10 Long Monte Carlo

`make mc` (benches/mc.py) runs the dc bench with 300 fixed-seed samples at tt and at sf_1v62_m40, where the 40-sample mismatch_mc row was worst, and reads mismatch_mid_pct of every sample. The results are given in the table below, beside the three sigma of the first 40 samples, whose seeds are those of the sign-off.

| Corner | Samples | Mean | Sigma | Mean plus or minus 3 sigma, farther | First 40 samples |
|---|---|---|---|---|---|
| tt | 300 | -0.123% | 1.100% | 3.42% | 3.50% |
| sf_1v62_m40 | 300 | -0.286% | 1.339% | 4.30% | 4.40% |

The 300-sample figure lies within 2.5% of the 40-sample one at both corners, well inside the 11% that a three sigma from 40 samples can be off by (design review U3). The Pelgrom estimate of section 6.2 gives a sigma of 1.227% at tt and 1.489% at sf_1v62_m40, 11.5% and 11.2% above these, and tests/test_charge_pump_sim.py holds it within 20% of them.

### 5.11 Plots

`make plots` (benches/plots.py) writes the two plots below from the schematic. The first shows I_UP and I_DN against the output voltage at tt and at ff_1v62_125, where mismatch_window is worst, and the second the current into OUT during a lone UP pulse, a lone DN pulse and a simultaneous pulse at tt.

![Pump currents over the window](doc/plots/currents.png)

![Output current of 1 ns pulses](doc/plots/pulses.png)

### 5.12 Start-up

`make startup` (benches/startup.py) ramps VDD and the reference's own supply from 0 V to the corner's supply in 1 us and in 100 us, with both pumps off, and reads how far DUM lies from OUT afterwards. In the held case OUT is held at 0.9 V. In the filter case OUT is an empty 1 nF loop filter, which UP alone pumps for 18 us after the ramp, to about 0.9 V, before both pumps rest. A case settles when DUM stays within 3 mV of OUT over the last 5 us of a 20 us rest and from at most 10 us after the rest begins. Every case settles, as the table below gives (`benches/startup.py tt ss_1v62_m40` on the sizing of section 5.6). A negative settle time means that DUM was already within 3 mV before the ramp ended.

| Corner | Ramp | Case | Settle time (us) | Worst over the last 5 us (mV) | Supply current (uA) | OUT at the end |
|---|---|---|---|---|---|---|
| tt | 1 us | held | 1.07 | 0.006 | 166.8 | 0.9 V |
| tt | 1 us | filter | 0.21 | 0.006 | 166.8 | 0.900 V |
| tt | 100 us | held | -38.8 | 0.006 | 166.8 | 0.9 V |
| tt | 100 us | filter | 0.16 | 0.006 | 166.8 | 0.902 V |
| ss_1v62_m40 | 1 us | held | 1.07 | 0.004 | 154.2 | 0.9 V |
| ss_1v62_m40 | 1 us | filter | 0.22 | 0.004 | 154.2 | 0.899 V |
| ss_1v62_m40 | 100 us | held | -25.6 | 0.004 | 154.2 | 0.9 V |
| ss_1v62_m40 | 100 us | filter | 0.21 | 0.004 | 154.2 | 0.901 V |

The filter case first ran with both pumps off and the filter left empty, and none of its four runs settled. With OUT near 0 V the UP stage sends 50 uA into DUM while the DN stage, whose cascode drain has no headroom there, takes only 4.8 uA, so the OTA's output NMOS must sink the rest in deep triode with its gate near VDD. DUM then stays 5 mV to 6 mV above OUT (6.06 mV at tt, 5.02 mV at ss_1v62_m40), and comes within 3 mV once OUT passes about 3 mV. This lies far below the window, where no row applies, and the loop pumps OUT up from there, so the bench pumps it as the loop would. Widening the output NMOS to 6 or 8 fingers brought the error at 0 V to 3.2 mV or 2.5 mV but made it -8.3 mV or -10.8 mV at 0.45 V, so the design was not changed. The held case at tt ends at the dc bench's quiet point (tests/test_charge_pump_sim.py holds the DUM error within 0.05 mV and the supply current within 0.5% of `signoff sim` of the dc bench).

### 5.13 OTA drive

`make ota-drive` (benches/ota_drive.py) closes the OTA's loop around the stages as the ota bench builds them and adds a DC source at DUM that tops the idle stage's current up to exactly 55 uA, so that the OTA sources 55 uA with UP on alone and sinks 55 uA with DN on alone. At every corner with a 1.62 V supply, at 0.45 V, 0.9 V and 1.35 V, DUM stayed within 0.05 mV of OUT (worst -0.049 mV at fs_1v62_125, 0.45 V, sourcing), against 3 mV. A probe at fs_1v62_125 that raised the extra source found the OTA sourcing 650 uA at 0.45 V within 0.28 mV and sinking 650 uA at 1.35 V within 0.07 mV. tests/test_ota_drive.py runs tt and requires the OTA's output current, read from an ammeter at its output, to equal the stage current plus the extra source within 0.5 uA.

## 6 Sizing problem

blocks/charge_pump/problem.py states the charge pump as a sizing problem for lompar, the front of UP/DN mismatch against output window. Its parameters are the sizes of section 6.1 and the window edges V_lo and V_hi. Its objectives are the worst UP/DN mismatch over V_lo, the window centre and V_hi at each corner, minimised, and the window width V_hi - V_lo, maximised. Every electrical rule is a row at each of the 21 corners of signoff/charge_pump.limits.toml, named RULE(DEVICE)@CORNER, so the optimiser and the sign-off judge the same points. The start of every solve is the designer's sizing in blocks/charge_pump/sizing.toml with the window of the specification, 0.45 V to 1.35 V.

`lompar rules blocks/charge_pump` (or `make rules`) evaluates a sizing file at the 21 corners and prints every rule with its worst margin and corner, the tightest first, and names every size within one difference step of an interior model bin edge. `--sizing FILE` checks another sizing file, and `--dc-only` leaves out the OTA and short pulse benches.

### 6.1 Parameters

Mirror partners share their group in the netlist, so one width or length sets a stage group and every reference device that copies it. The ratio of five units against one, the finger counts and the identity of the two switches of a pair are kept as drawn. Widths are per finger. The parameters are listed in the table below.

| Parameter | Sets | Box |
|---|---|---|
| dn_source_w, dn_source_l | DN source units, MRS, MFS1 to MFS5, MGS | 0.42 um to 20 um, 0.15 um to 3.99 um |
| dn_cascode_w, dn_cascode_l | DN cascode, MRC, MFC | 0.42 um to 20 um, 0.15 um to 3.99 um |
| dn_switch_w | both DN switches, L = 0.15 um | 0.42 um to 10 um |
| up_source_w, up_source_l | UP source units, MPS1 to MPS5 | 0.42 um to 20 um, 0.15 um to 3.99 um |
| up_cascode_w, up_cascode_l | UP cascode, MPC, MGD | 0.42 um to 20 um, 0.15 um to 3.99 um |
| up_switch_w | both UP switches, L = 0.15 um | 0.42 um to 10 um |
| rn_l, rp_l | cascode gate resistors | 5 um to 40 um |
| pair_n_w, pair_p_w | OTA input pairs | 0.42 um to 20 um |
| top_w | OTA top sources MS1, MS2 | 0.42 um to 20 um |
| v_lo, v_hi | window edges | 0.3 V to 0.9 V, 0.9 V to 1.5 V |

The least-area problem of section 6.9 fixes the window at 0.45 V to 1.35 V and adds the OTA sizes listed in the table below, which hold most of its gate area or set its currents. Lengths of devices that copy VBP stay as drawn, so that no mirror ratio moves with one of them alone. The capacitor stack and the hold gate under it stay as drawn, because the gate must reach past the capacitors and the phase margin sets both.

| Parameter | Sets | Box |
|---|---|---|
| pair_n_l, pair_p_l | OTA input pairs | least length to 3.99 um |
| steer_p_w, steer_n_w | steering devices MIP3, MIN3 | 0.42 um to 20 um |
| tail_p_w, tail_n_w | input pair tails | 0.42 um to 20 um |
| bottom_w, bottom_l | bottom sources MS7, MS8 | 0.42 um to 20 um, 0.15 um to 7.99 um |
| reference_n_w | MB1 and MR3, fed from NBIAS | 0.42 um to 20 um |
| reference_p_w, reference_cascode_w | the VBP diode MB2 and its cascode MB3 | 0.42 um to 20 um |
| bottom_gate_p_w, crossover_p_w | the feeds of VCN (MB6) and VM (MB8) | 0.42 um to 20 um |
| top_cascode_w | top cascodes MS3, MS4 | 0.42 um to 20 um |
| out_p_w, out_n_w | output devices MO1, MO2 | 0.42 um to 20 um |

Each transistor size's box starts at the least length and width of its own model, read from the kit's model file, so a box holds no size without a model (pfet_01v8_lvt has none below L = 0.35 um). A bound that falls on an interior bin edge, one with a bin on each side, is set 10 nm inside it, so the lengths end at 3.99 um. Sizes are scaled by the logarithm of their box and the window edges linearly. The interior edges inside each box are handed to the solver, which keeps an iterate within one step of an edge on its own side.

### 6.2 Rules

The rows of each corner are listed in the table below. The limits are those of the specification and of the sizing rules.

| Rule | Devices | Where | Row |
|---|---|---|---|
| saturation | DN and UP source and cascode, steered to OUT and to DUM | V_lo, centre, V_hi | vds - max(vgs - Vth, 0) >= 0.1 V |
| saturation | OTA tails, top sources and cascodes, bottom sources and cascodes, with UP alone and DN alone | V_lo, centre, V_hi | vds - max(vgs - Vth, 0) >= 0.1 V |
| saturation | MRC, MRS, MFS, MFC, MPS, MPC, MGD, MGS, and the OTA's bias-only MB1, MB2, MB3, MB4, MB6, MB8 | both off, 0.9 V | vds - max(vgs - Vth, 0) >= 0.1 V |
| dum_tracking | OTA, UP alone and DN alone | V_lo, centre, V_hi | abs(V(DUM) - V(OUT)) <= 3 mV |
| equal_drain | DN source against MRS, MFS against MRS, UP source against MPS | both off, 0.9 V | within 0.05 V |
| random_mismatch | UP and DN paths | 0.9 V | 1.26 x 3 sigma_est + abs(systematic) <= 6% |
| ota_offset | OTA, UP alone and DN alone | V_lo, centre, V_hi | 1.26 x 3 sigma_est <= 6 mV |
| supply_current | block | both off, 0.9 V | at most 200 uA |
| pump_current_min, _max | UP and DN | 0.9 V | 45 uA to 55 uA |
| window_mismatch | UP against DN | V_lo, centre, V_hi | abs(mismatch) <= 3% |
| area | core, by the area model of section 6.5 | | at most 5000 um2 |
| phase_margin | OTA, ota bench | 0.45 V, 0.9 V, 1.35 V in three drive states | at least 60 deg |
| charge_min, _max | lone 1 ns UP and DN pulses, short pulse bench | 0.9 V | 45 fC to 55 fC |
| net_charge | simultaneous 1 ns pulses, short pulse bench | 0.9 V | at most 10 fC |
| overlap_min, _max | both steering pairs, short pulse bench | both edges | 10 ps to 150 ps |

The last four rules are transient or AC figures, which a front checks at each solution rather than in every gradient. The others come from one DC bench.

A rule that holds a max or an absolute value is written as two smooth rows whose lesser is the rule, so that SLSQP never meets a kink. saturation(DEVICE) holds vds - (vgs - Vth) >= 0.1 V and saturation_vds(DEVICE) holds vds >= 0.1 V, and the DUM tracking, equal drain, random mismatch and window mismatch rules each get a row for either sign of their difference, named RULE_neg for the negative side. The window mismatch row holds the specification's 3% over each point's own window, so a front point cannot leave the specification's feasible set while its objective stays within the front.

The saturation rule is evaluated with UP on alone and DN on alone. Each state steers one stage to OUT and the other to DUM, so together they hold every stage device in both steering positions, as both pumps on and both pumps off do. At fs_1v62_125 the margins of every stage device with both on and both off lie within 0.14 mV of those of the two single states, and the OTA's quiescent margins lie between its margins while it sources and sinks the pump current (tests/test_charge_pump_sim.py).

sigma_est of the pump mismatch adds, by Pelgrom's law, the DN source, MFS, MPS and UP source groups, each from its own gm/I at the operating point and its whole gate area. MRS sets both currents alike and cancels, and the cascodes are degenerated by their sources and left out. sigma_est of the offset adds the current error of every device that feeds the OTA's summing nodes (both input pairs, the top sources and the bottom sources) and divides it by the input pairs' transconductance, each at its own point of the window. The idle pair carries almost no current there, so its terms vanish and the row is that of the pair that works. The bias-only devices of the OTA have saturation rows so that the least-area problem can shrink them as far as their saturation allows. MR3 and MR4, which feed the class AB diode stacks, sit 50 mV to 80 mV short of the 0.1 V margin at the cold slow corners by design and have no row.

### 6.3 Evaluator

lompar/evaluate.py writes one deck for each corner of a batch, with the kit's model files of that corner included directly, as the sign-off decks do. The block's subcircuits come from the same netlist generator as the sign-off netlist, with every parameter written as a .param name, and the bench bodies and figure definitions come from the sign-off bench generators. The control block loops over the batch with alterparam and reset, and prints every figure with 15 digits. A figure that is missing, repeated, garbled or printed with fewer than 12 digits, an ngspice error, a time step too small and a non-zero exit all raise an error that names the corner, the vector and the run folder. Each run has its own folder under build/evaluate, its own start-up file with the sign-off's settings and one thread, and the runs of a batch are spread over a concurrent.futures executor with one worker a core (LOMPAR_JOBS sets another count, and any executor may be passed).

The DC rules come from one sweep of a control voltage, which drives UP alone at V_lo, the centre, V_hi and 0.9 V, then DN alone at the same points, then both off at 0.9 V, with the solver tightened to reltol = 1e-6, abstol = 1e-15 and vntol = 1e-9. The OTA and short pulse benches keep the sign-off's own settings, because their figures are checked at solutions and must match the sign-off. The UP overlap at ss_1v62_m40 reads 147.8 ps at the sign-off's settings and 159.4 ps at the tightened ones.

The kit's transistor models are binned in length and width, and the bins do not join exactly. A length written as a .param expression is binned up to about 2 nm above the kit's edge (0.5 um reads as the lower bin until 0.5015 um, where a literal 0.5 um reads as the upper one), so the evaluator and the sign-off could read different bins for a size on an edge. The sizing reader therefore refuses any size within 5 nm of an interior edge and names the size and the edge. The least sizes of each model stay legal. A size of a point within 5 nm of an edge is differenced downwards, and the rule report names every size within one difference step of an interior edge.

`make bench-evaluate` prints the cost on one thread with a batch of 18 at tt, split into loading, each reset and each vector's analyses. The figures of the committed sizing are given in the table below.

| Bench | Seconds a vector | Loading (once) | Each reset | Analyses of a vector |
|---|---|---|---|---|
| DC rules | 0.844 | 0.343 | 0.144 | 0.688 |
| short pulse bench | 0.918 | 0.408 | 0.178 | 0.727 |

The goal of 0.5 s a vector for the DC rules is not reached. Newton's method from the previous sweep point never converges with the OTA in the loop, so every point of the sweep ends in gmin stepping, and the nine points cost about as much as nine separate operating points. With the OTA replaced by an ideal follower (a diagnostic deck, not kept), the same sweep took 0.17 s and needed no gmin stepping. Ending Newton after 20 iterations instead of ngspice's default saved about a third, and 10 iterations were slower, because gmin stepping uses the same limit. A larger limit, a shunt conductance and looser tolerances did not help, and skipping gmin stepping fell back to a pseudo-transient start that took 40 s.

A sweep by continuation was tried and not kept. OUT ran from 0.9 V down to V_lo and on to V_hi in 18 steps with UP alone, again with DN alone, and both pumps were then off at 0.9 V, 57 points in all. At tt it gave every current of the nine-point sweep within 5e-15 A and every voltage within 1.1e-11 V, but took 9.3 s for one vector against 2.1 s, loading included (diagnostic decks on one thread, not kept). Every point still ended in gmin stepping, at about 370 Newton iterations a point, even after a step of 0.1 uV from a converged point and with ngspice's default iteration limits. A variant of 41 points that jumped from 0.9 V straight to V_lo took 7.2 s. The goal of 0.5 s a vector therefore needs fewer points or a Newton step that converges from its neighbour, neither of which a longer sweep gives.

### 6.4 Mismatch coefficients

`make pelgrom` (benches/pelgrom.py) fits the Pelgrom coefficients of the four transistor kinds from a fixed-seed Monte Carlo of 200 pairs at each of four sizes, at tt, 27 C and 1.8 V, and writes benches/pelgrom.toml. Each size is one deck of 400 instances, each of which draws its own threshold. The coefficients are given in the table below, for one device, as sigma = A / sqrt(W L fingers).

| Device | A_VT (mV um) | Kit threshold term (mV um) | A_beta (% um) |
|---|---|---|---|
| nfet_01v8 | 3.719 | 3.356 | 0.387 |
| pfet_01v8 | 6.064 | 5.856 | 0.832 |
| nfet_01v8_lvt | 5.603 | 5.456 | 0.540 |
| pfet_01v8_lvt | 11.092 | 10.89 | 0 |

The kit's mismatch is a threshold term alone, scaled by a weak function of W and L for nfet_01v8. A_beta only absorbs how far the current's response to a threshold shift differs from gm/I, and its fit for pfet_01v8_lvt was negative and is taken as zero.

The estimate of the committed sizing is compared in the table below with the 300-sample `make mc` of section 5.10, and tests/test_charge_pump_sim.py holds it within 20% of both.

| Corner | sigma_est | Monte Carlo sigma, 300 samples | Difference |
|---|---|---|---|
| tt | 1.227% | 1.100% | +11.5% |
| sf_1v62_m40 | 1.489% | 1.339% | +11.2% |

The OTA's offset estimate is split by device in the table below, at tt with UP on alone, as shares of its variance, from the rules bench of the committed sizing. The idle pair's share is below 0.5% at each point.

| Point | 1.26 x 3 sigma_est | Working pair | Top sources MS1, MS2 | Bottom sources MS7, MS8 |
|---|---|---|---|---|
| V_lo, 0.45 V (PMOS pair, 3.5 uA a side) | 5.96 mV | 46% | 16% | 36% |
| centre, 0.9 V (NMOS pair, 1.5 uA a side) | 4.88 mV | 30% | 46% | 24% |
| V_hi, 1.35 V (NMOS pair) | 4.86 mV | 32% | 44% | 22% |

`make offset-mc` (benches/offset_mc.py) runs the ota bench through `signoff sim --schematic --samples 200` at tt and reads the follower's DC error with UP on alone at 0.45 V and 0.9 V, where the rules bench reads the estimate. The estimate's sigma lies within 20% of the Monte Carlo's at both points, as the table below gives, and above it at both.

| Output | Samples | Mean | Monte Carlo sigma | sigma_est | Ratio |
|---|---|---|---|---|---|
| 0.45 V | 200 | -0.120 mV | 1.346 mV | 1.578 mV | 1.172 |
| 0.9 V | 200 | -0.125 mV | 1.199 mV | 1.291 mV | 1.077 |

The nfet_01v8 coefficient rests on one seed at each size, and its smallest size drew low. From the kit's own formula these sizes would fit to about 3.93 mV um, 6% above the table.

### 6.5 Area model

`make area` (layout/area_fit.py) draws 2448 device rows and 151 stages of each kind with the layout generators and fits each row's width and height and each stage's ring, channel and shield, and writes layout/area_fit.toml. layout/area.py gives the area of each part from it. The drawn output stages are reproduced within 0.001%. The bias network, the steering driver and the OTA are not drawn yet, so their areas are estimates until they are, from their device rows times a stated overhead (1.6 for the bias network, 2.0 for the driver and 1.7 for the OTA, against 2.1 and 1.5 for the drawn DN and UP stages). No MIM capacitor may lie over an edge of n-well, diffusion, tap, poly, li or met1 (foundry rule capm.10, which the sign-off deck does not run), so the OTA's devices lie beside the capacitor stack and only the hold gate lies under it. The stack's footprint is the lower plate (cap_mim_m3_1) with met3 around it by capm.3, or the hold gate's row, whichever is larger in each direction. The model refuses a sizing whose upper plate leaves no 0.48 um strip for the lower plate's via3 contacts (0.08 um from capm2, a 0.32 um contact and 0.08 um of capm around it, from Magic's rules of the kit) or whose hold gate is not one finger reaching 0.25 um past the lower plate on every side. The gate is taken as a pfet_01v8 row, and the thick-oxide rules around it wait for the OTA's layout, as do the spacings of the stack to the devices beside it.

The area of each part of the committed sizing is given in the table below, from `python layout/area.py`.

| Part | Area (um2) | Source |
|---|---|---|
| cp_dn_stage | 741.3 | drawn, model within 0.001% |
| cp_up_stage | 893.5 | drawn, model within 0.001% |
| cp_bias | 2028.3 | estimate, not drawn |
| cp_driver | 225.0 | estimate, not drawn |
| cp_ota | 5716.2 | estimate, not drawn (device rows 4788.7, capacitor stack with the hold gate 927.5) |
| core | 9604.2 | against 5000 |

The stack's footprint is the hold gate's row, 45.645 um x 20.32 um, which is larger than the lower plate with its met3 (44.78 um x 19.28 um). Side by side, the two earlier 29 um x 29 um capacitors took 1731.0 um2 and the three hold gates a further 351 um2, which the stack replaces with 927.5 um2. The OTA's rows grew with the sizing that the offset row at V_lo needs (the PMOS pair has seven fingers and its tail six, and the bottom sources two).

### 6.6 Rule report of the designer's sizing

The committed sizing meets 243 of the 244 rules at all 21 corners in `make rules`, each rule with a max or an absolute value counted as its two smooth rows (section 6.2), and misses the area row by 4604 um2. The rows with the least margin against their scale are given in the table below, in the order that `make rules` prints them. A row read in both steering states is given once, with the lesser margin.

| Rule | Worst margin | At |
|---|---|---|
| area(core) | -4604 um2 | |
| saturation(ota_top_1, ota_top_2 at lo) | 0.2 mV | fs_1v62_m40 |
| saturation_vds(ota_top_cascode_2:lo) | 0.5 mV | fs_1v62_125 |
| ota_offset(ota:lo) | 0.017 mV | fs_1v62_m40 |
| saturation(ota_bottom_1, ota_bottom_2 at lo) | 6.3 mV | ff_1v62_m40 |
| saturation(up_cascode:hi) | 6.6 mV | ss_1v62_m40 |
| saturation(up_source:hi) | 7.0 mV | ff_1v62_m40 |
| saturation_vds(up_cascode:hi) | 7.5 mV | ss_1v62_125 |
| saturation(up_source:centre) | 9.5 mV | ff_1v62_m40 |
| random_mismatch_neg(pump) | 0.17% | sf_1v62_m40 |

Of the rows checked at solutions, the tightest are overlap_max(up) at 1.0 ps (ss_1v62_m40), phase_margin(ota) at 1.03 deg (sf_1v62_m40) and charge_max(q_dn) at 1.18 fC (sf_1v62_m40). The offset rows at the centre and V_hi keep 0.73 mV and 0.86 mV, and the window mismatch rows at least 2.48% of their 3%.

The OTA's sizes that changed with the steering devices and the stacked capacitors are listed in the table below, each with the rule that set it. Every other size is that of the earlier sizing.

| Group | Earlier | Now | Reason |
|---|---|---|---|
| ota.steer_p, ota.steer_n | crossover pairs, 2 x 6 x 10/3 and 2 x 3 x 13/3 | 4 x 10/1.05 and 2 x 13/1.05 | one steering device per pair, to the opposite rail |
| ota.pair_p | 6 x 10/3 | 7 x 10/3 | offset row at V_lo |
| ota.tail_p | 4 x 9/2.01 | 6 x 9/2.01 | offset row at V_lo, through the PMOS pair's transconductance |
| ota.bottom | 12/6 | 2 x 12/6 | offset row at V_lo, and the bottom sources' saturation with the PMOS tail in them |
| ota.tail_n | 8/1.01 | 5.5/1.01 | phase margin at 1.35 V, where the folding branch keeps the top current less half the NMOS tail (21.8 deg at fs_1v98_125 before) |
| ota.ab_n, ota.replica_ab_n | 1.01/1.01, 2/1.01 | 2/1.01, 4/1.01 | phase margin while sourcing, with the quiescent current kept |
| ota.cascode_gate_p | 0.42/1.1 | 0.42/1.22 | top sources and top cascode at V_lo, between 1.1 um (top sources 10 mV short) and 1.25 um (a top cascode 3.6 mV short) |
| ota.miller, ota.hold | 2 x 29 um x 29 um side by side, 3 x 10/6 thin oxide | stacked 44.5 um x 19 um and 44 um x 19 um, one 45/19.5 thick-oxide gate under them | area (section 6.5) |

The sizes of the committed sizing that sat on an interior bin edge of their model were moved 10 nm above it, where the sign-off's literal sizes had already read their bin. They are listed in the table below. None is a parameter of the front, and neither drawn stage changed.

| Groups | Size | Was | Now |
|---|---|---|---|
| driver.delay_n, driver.gate_n | w | 1.0 um | 1.01 um |
| ota.reference_n, ota.cascode_gate_n, ota.replica_ab_n, ota.replica_n, ota.tail_n, ota.copy_n, ota.ab_n, ota.out_n | l | 1.0 um | 1.01 um |
| ota.copy_n, ota.ab_n | w | 1.0 um | 1.01 um |
| ota.crossover_n, ota.tail_p | l | 2.0 um | 2.01 um |
| ota.reference_p, ota.bottom_gate_p, ota.crossover_p, ota.top | l | 4.0 um | 4.01 um |
| ota.reference_cascode, ota.top_cascode, ota.bottom_cascode | l | 0.5 um | 0.51 um |

The first cut of the sizing met only 79 of the rules. The DN sources sat 0.13 V above ground at tt (59 mV short of the saturation rule at ff_1v62_125), the UP cascode was in triode at 1.35 V from 1.62 V (137 mV short at ss_1v62_125), the OTA's bottom sources were 108 mV short, its top sources and a top cascode 41 mV and 27 mV short, and both estimates missed (mismatch 0.34%, offset 0.16 mV). The changes that followed, up to the sizing before the OTA changed, are listed in the table below.

| Group | First cut | Earlier sizing | Reason |
|---|---|---|---|
| dn_stage.source | 10/1.0 | 10/1.6 | off the bin edge, lower gm/I for the mismatch estimate |
| dn_stage.cascode | 5 x 10/1.0 | 15 x 10/1.05 | near weak inversion, so source and cascode both clear 0.45 V |
| up_stage.source | 10/1.0 | 14.3/0.75 | W/L near 19, in weak inversion at 1.35 V |
| up_stage.cascode | 10/1.0 | 11.4/0.6 | W/L near 19, in weak inversion at 1.35 V |
| bias.rn, bias.rp | 17.5 um, 25 um | 26 um, 15.6 um | source drains centred between source and cascode limits |
| ota.cascode_gate_p | 0.42/0.65 | 0.42/1.1 | lowers A1 and A2, room for the top sources when cold |
| ota.bottom_gate_n | 0.42/10 | 0.42/14 | raises VCN, and with it B1 and B2 |
| ota.bottom | 6/6 | 12/6 | bottom sources in saturation (24/6 cut the phase margin to 29 deg) |
| ota.ab_p, ota.copy_p | 6/1, 12/1 | 20/1.05, 24/1.05 | drive of MO1 while the OTA sinks, room for MS4 |
| ota.out_p, ota.replica_p | 6 x 10/1, 5.2/1 | 3 x 10/1.05, 2.6/1.05 | same output current at a higher gate drive |
| ota.pair_n | 10/3 | 13/3 | offset row |
| ota.hold | 3 x 10/9 | 3 x 10/6 | 153 um2 saved, net charge 3.7 fC to 4.3 fC |

Before the OTA changed, three resizings of the earlier OTA were tried by hand, as listed in the table below. The first cut's stages, bias network and driver already took 3346 um2, and the two side-by-side capacitors 1731 um2, so that core could not fall below 5077 um2 before any rule was met.

| Attempt | Change | Area reached | Stopped by |
|---|---|---|---|
| 1 | OTA trimmed by the rules alone: PMOS tail halved, pair_p 2.5 um wide, top sources 7.5/3, bottom 9/6, hold 3 um long, pair_n 8 um wide | 7142 um2, every row met; 6943 um2 one step further | ota_offset (-0.05 mV at ff_1v98_m40) |
| 2 | stage and bias sources shrunk: UP sources 11.4/0.6, DN sources 1.3 um long | 9337 um2 and 9513 um2 | random_mismatch (-0.76% and -0.13%) |
| 3 | OTA trimmed with its PMOS side kept: pair_n 11 um and then 10 um wide, hold 3 um long, copy_p 12 um wide, Miller capacitors 20 um x 20 um | 9244 um2 met, 9174 um2 | ota_offset (-0.002 mV at sf_1v98_m40), phase margin 49 deg with the smaller capacitors |

The first of these was not kept, because the offset was then judged at 0.9 V alone, and below VM its estimate was 32.6 mV against 6 mV (7.95 mV for the sizing of that time). The offset is now a row at V_lo, the centre and V_hi (section 6.2), and the least area that the new OTA allows is the subject of section 6.9.

### 6.7 Second simulation

tests/test_charge_pump_sim.py compares the evaluator at the designer's sizing with `signoff sim signoff/charge_pump.toml dc --schematic` at tt, or at the corner that LOMPAR_CORNER names. The largest differences at three corners are given in the table below, from `LOMPAR_CORNER=CORNER pytest tests/test_charge_pump_sim.py`, each figure worked out again from the same two runs.

| Figure | Limit | tt | ss_1v62_125 | ff_1v62_m40 |
|---|---|---|---|---|
| I_UP and I_DN at 0.9 V | 1% | 4.3e-9% | 2.7e-9% | 2.3e-10% |
| mismatch at 0.9 V and worst over the window | 0.05 points | 4.1e-9 points | 2.0e-9 points | 1.2e-9 points |
| DUM error at six points, and offset with both off | 0.05 mV | 1.7e-8 mV | 9.4e-9 mV | 4.2e-9 mV |
| supply current | 1% | 1.7e-9% | 2.0e-9% | 2.7e-9% |

The two agree to the ninth digit, because both run the same netlist with the same models, and differ only in the solver tolerances. tests/test_charge_pump_sim.py also works one saturation margin out by hand from the printed vds, vgs and Vth of the DN source at the window's lower edge, and compares each parameter kind's forward difference at steps of 1e-3 and 2.5e-4.

### 6.8 Front A

The points of front A below were solved on the earlier OTA, with crossover pairs, side-by-side capacitors and hold_l as a fixed size, and their sizing files lack the steering groups of section 5.3, so `make front-check` cannot build them any more. The front must run again on the present OTA, and its figures stand as the record of the solver on the charge pump.

`lompar front blocks/charge_pump --front window` (`make front-window`, which runs in the background and resumes) computes front A with k = 6 and writes fronts/charge_pump/window/. The problem file sets the designer's start and one start moved from it by 1% to 3% of the box for each minimum, the plan's end of a solve (a step under 1e-3 of the scaled box or a predicted decrease under 1e-4 of the objective's scale), ftol 1e-4 (so a row counts as met within 1e-3 of its scale, 0.1 mV of a saturation margin), a sensitivity check that holds a row a hundredth of its scale tighter, and no baselines. The solver takes the trust-region steps of section 4.2 with at most 30 Jacobians and 60 trial points a solve. The mismatch objective has six pieces at each corner, the signed mismatch and its negative at V_lo, the centre and V_hi, so that each piece is a smooth row of its own, and the window width is the same at every corner. The window mismatch of the specification (at most 3% over the point's own window) is a row at every corner.

Front A leaves the area row out. The stages, the bias network and the driver take 3888 um2 with every size of the front at its least, which leaves less than the two Miller capacitors need, so no sizing of front A's parameters meets 5000 um2, and a phase-one solve could only end on that row. The area of each point is given beside it from the area model, and the row stands in charge_pump:spec:core_area. Without the area row the OTA's four sizes trade nothing against the window or the mismatch, so front A keeps them at the designer's values, which meet the OTA's rows, and its 14 parameters make a Jacobian of 14 vectors at each of its corners. The sizes are log-scaled (section 4.1).

#### 6.8.1 Individual minima

The least mismatch from the designer's sizing and the widest window with that mismatch held were solved in three runs, each resumed from checkpoint.json. The first run was stopped after 18 Jacobians, when each Jacobian gained about 0.001 percentage points. A probe of the model at its last iterate showed why. The BFGS term had grown to eigenvalues of up to 14 in scaled units, so the model's step stopped at 0.010 of the scaled box inside a radius of 0.1, where the linear model alone stepped to the radius and predicted 30 times the decrease. The solver now halves the quadratic term after a good step that stops inside the box (ratio within 0.25 of 1), and the second run ended the solve in 5 more Jacobians. The second run also began the minimum from the moved start, whose phase-one solve reached every row in 3 Jacobians. It was stopped after 3 more Jacobians, and the third run went on with `--starts 1`, so the minimum of mismatch in front.csv comes from the designer's start alone. log.txt keeps the record of all three runs. The widest window followed in the third run, from the designer's sizing alone, and it reached the low end of V_lo's box. The counts and end figures of the four solves are given in the table below, against the SLSQP solve of the same problem before the trust-region solver (fronts/charge_pump/window/slsqp).

| Solve | Jacobians | Trial points | Vector-corners | Simulator CPU | End |
|---|---|---|---|---|---|
| least mismatch, trust region, first run | 18 | 18 | about 5,300 | not logged | 0.0553% at its last iterate |
| least mismatch, trust region, second and third runs | 6 | 5 | 1,995 | 3,736 s | 0.0539% over a window of 0.115 V (0.785 V to 0.900 V) |
| widest window with 0.0539% held (lexicographic step) | 11 | 15 | 3,297 | 6,694 s | window 0.344 V (0.634 V to 0.978 V) at 0.0540% |
| widest window, trust region | 11 | 13 | 1,561 | 4,077 s | 1.0795 V (0.300 V to 1.3795 V) |
| least mismatch with 1.0795 V held (lexicographic step) | 4 | 10 | 868 | 2,342 s | 0.485% |
| least mismatch, SLSQP | about 110 batches of 15 vectors | | about 34,650 | about 10 CPU-hours | 0.0233% over a window of 7.6 mV |

The goal of at most 15 Jacobians for the minimum and 10 for its lexicographic step is missed, with 24 and 11. The first 18 Jacobians were spent while the quadratic term held the steps back, as described above, and the end of both solves is set by model bin edges. Six of the 14 sizes end held on an interior edge of their model (dn_source_l and dn_cascode_l at 1.99 um, up_source_l and up_cascode_l at 0.99 um, dn_switch_w at 3.01 um and up_switch_w at 6.99 um), because an iterate within one step of an edge keeps to its own side (section 4.2). The SLSQP solve crossed those edges and ended with dn_source_l on its 4 um bound, which is why it reached a lower mismatch at a window of 7.6 mV, and the 1.3 mV to 1.8 mV steps of a saturation row across an edge were then inside its steps. At the minimum every corner had a row within a tenth of its scale, so the Jacobians there took all 21 corners, while the first two took 5 and 15.

During the first run one trial point failed to simulate, because a second evaluation of the same problem wrote its decks into the same run folders (ngspice found no cells.spice). The trial point counted as a rejected step, as W4 asks, and the evaluator now takes a lock on its run folder for each batch, so a second run waits (tests/test_evaluate.py).

The minimum of mismatch (point 6 of front.csv) was run through the sign-off benches with `blocks/charge_pump/front_check.py fronts/charge_pump/window --points 6`, with its sizes on the 0.005 um grid and the dc bench swept over its own window. Every one of its 14 rows is met at 21 corners, as the table below gives from check.csv. The widest window (point 0) meets all 14 as well (`--points 0`), with 0.484% of window mismatch, 5.46 fC of net charge, 146.5 ps of UP overlap and 68.1 deg of phase margin at worst.

| Row | Worst | Limit | At |
|---|---|---|---|
| mismatch_window | 0.0540% | 3% | sf_1v62_m40 |
| up_current, dn_current | 49.98 uA to 50.03 uA | 45 uA to 55 uA | |
| quiescent_current | 196.5 uA | 200 uA | ff_1v98_125 |
| dum_tracking | 0.027 mV | 3 mV | sf_1v62_m40 |
| net_charge | 4.14 fC | 10 fC | ff_1v98_125 |
| up_charge, up_charge_train | 53.24 fC, 53.44 fC | 45 fC to 55 fC | ss_1v62_m40 |
| dn_charge, dn_charge_train | 53.89 fC, 53.57 fC | 45 fC to 55 fC | sf_1v62_m40 |
| dn_overlap, up_overlap | 17.0 ps, 141.8 ps | 10 ps to 150 ps | ff_1v98_125, ss_1v62_125 |
| bias_train_shift | 0.045 mV | 1 mV | ss_1v98_125 |
| ota_phase_margin | 61.3 deg | 60 deg | sf_1v62_m40 |

Two faults of the dc deck over a point's own window showed up on this run and are mended in benches/dc.py, with a case in tests/test_front_check.py. Where 0.9 V is no point of the window's sweep, the pump currents come from sweeps of one point, which ngspice leaves as scalars and will not index, and the quiet figures must be read from their own plot once a later sweep is the current one.

#### 6.8.2 NBI points

The NBI points are solved inward from both minima. The first, with weights (1/6, 5/6), lies at 0.349% of worst mismatch over a window of 1.067 V, after 4 Jacobians and 3 trial points from the warm start of the widest window, and meets all 14 rows at 21 corners in front_check (`--points 1`), with 68.0 deg of phase margin and 146.5 ps of UP overlap at worst. Its active-constraint table (active.txt, from activities.csv) names what stops the mismatch from falling further at that window, as given in the table below with the sensitivity of the mismatch to each. A saturation margin's sensitivity is per volt of margin, a bound's per micrometre or volt of the parameter.

| Active row or bound | Multiplier | d mismatch / d eps |
|---|---|---|
| saturation_vds(up_cascode:hi:dum)@ss_1v62_125 | 0.089 | 0.38 %/V |
| saturation(dn_cascode:lo:dum)@ss_1v62_125 | 0.041 | 0.18 %/V |
| saturation_vds(dn_cascode:lo:dum)@ss_1v62_125 | 0.026 | 0.11 %/V |
| ota_offset(ota)@ff_1v98_m40 | 0.021 | 0.0091 %/mV |
| lower_bound(v_lo), 0.3 V | 0.069 | 0.050 %/V |
| upper_bound of dn_cascode_w, up_source_w and up_cascode_w, 20 um | 0.032 to 0.118 | 0.0002 to 0.0007 %/um |
| edge_lower(dn_source_l at 1 um) | 0.034 | 0.0044 %/um |
| edge_upper(up_cascode_l at 1 um) | 0.122 | 0.016 %/um |
| edge_upper(dn_switch_w at 5 um), edge_upper(up_switch_w at 7 um) | 0.013, 0.028 | 0.0003, 0.0005 %/um |

Every predicted sensitivity has the sign of its re-solve, but only 7 of the 16 checks agree within 20% (sensitivity.csv). The re-solves of the DN cascode's two saturation rows and of the v_lo bound moved the mismatch two to five times as far as predicted. Fifteen rows and bounds are active at a point of 15 variables (14 sizes and t), so the multipliers are nearly degenerate and a perturbation of a hundredth of a scale changes the active set, after which the re-solve measures another vertex. The failing checks are printed by `lompar front`, which ends with a non-zero exit, and are named in signoff/pending with the front.

The second point, with weights (5/6, 1/6), lies at 0.0590% over a window of 0.581 V, after 8 Jacobians and 11 trial points. There one rule is active, saturation(mgs)@sf_1v62_m40 (MGS, the DN source copy of the UP reference, at 0.065 %/V), with the box bounds of three widths and six interior bin edges (dn_source_l and dn_cascode_l at 2 um, up_source_l and up_cascode_l at 1 um, dn_switch_w at 3 um and up_switch_w at 7 um), and 6 of its 8 checks agree within 20%. It meets all 14 rows at 21 corners in front_check (`--points 5`). The largest mismatch sensitivity of an edge is that of up_cascode_l at 1 um, 0.024 %/um, so the bin edges of the kit's models stop this side of the front as much as the rules do. The run was stopped in the third point, with weights (1/3, 2/3), and `make front-window` goes on from checkpoint.json.

#### 6.8.3 Cost

A Jacobian of front A at 21 corners is 294 vector-corners and a trial point 21, and near the widest window the Jacobians took 3 to 11 corners. The runs logged 1.8 s to 2.1 s of simulator CPU a vector-corner on a machine shared with two other simulation jobs, against 1.0 s on a quiet one (section 6.3). The measured counts are 24 Jacobians for the least mismatch (about 20 once the quadratic term is kept in check) and 11 for its lexicographic step, 11 and 4 for the widest window and its step, 4 and 8 for the first two NBI points, and 2 to 4 for each sensitivity re-solve, of which the first NBI point needed eight. A front of two minima, each from the designer's start and one moved start of about 20 Jacobians, with their lexicographic steps and five NBI points with their re-solves, then comes to about 240 Jacobians, or about 55,000 vector-corners and 15 CPU-hours on a quiet machine, a little more than the plan's 135 Jacobians because the re-solves of a point with some 15 active rows and bounds cost three to four times its own solve. That is about 2 hours on 8 cores and 8 hours on 2, so a front is stopped and resumed with --resume.

#### 6.8.4 Earlier SLSQP runs

Before the trust-region solver, the first solve was made with SciPy's SLSQP, and fronts/charge_pump/window/slsqp keeps its log, checkpoint and batch records. Four runs were stopped inside the first solve before its settings were reached. They are listed in the table below, with the worst objectives and least scaled row that each batch printed.

| Run | Settings | Batches | Outcome |
|---|---|---|---|
| 1 | 18 parameters, ftol 1e-5, no trust box | not logged | still moving V_lo by tenths of a millivolt after 45 minutes, bound for its batch limit of 60 |
| 2 | 14 parameters, ftol 1e-4 | 16 | 0.11% by batch 4, then 1.17% with rows short by 0.19 of their scale |
| 3 | rules as smooth rows | 12 | 20% of mismatch with rows short by 220 of their scale, as SLSQP's steps crossed the box |
| 4 | trust box of a tenth of the box | 42 | 0.108% by batch 11, then up to 2.3% with rows short by 1.7 of their scale, while SLSQP saw only the worst objective pieces and the others rose unseen |

The fifth run, with a trust box of 3% of the box restarted while a parameter stayed pinned to its edge, ended the first solve after about 110 batches in three parts, with every DC row met at 21 corners and every row of the OTA and short pulse benches at its solution. Both hypercube starts of that minimum ended their 10-iteration phase-one solves infeasible, with 400 and 538 rows violated at their start, which is why the further starts are now moved copies of the designer's sizing. Its lexicographic step had reached 0.11 V at 0.0233% when that run was stopped. The iterates of the solve trace how much window each step of mismatch cost, and the table below gives those within 1e-3 of a row scale of every DC row at 21 corners. They are iterates of one solve, not Pareto points, and their sizes sit across model bin edges that the trust-region solver no longer crosses.

| Window (V) | Worst mismatch at 21 corners (%) |
|---|---|
| 0.900 (designer's sizing) | 0.517 |
| 0.849 | 0.191 |
| 0.813 | 0.138 |
| 0.748 | 0.089 |
| 0.711 | 0.073 |
| 0.603 | 0.052 |
| 0.495 | 0.043 |
| 0.406 | 0.037 |
| 0.315 | 0.033 |
| 0.197 | 0.028 |
| 0.099 | 0.025 |
| 0.010 | 0.023 |

The end of that solve, run through the sign-off benches with front_check (slsqp/checkpoint_check.csv), met 13 of its 14 rows and missed dn_charge_train by 0.07 fC at ss_1v62_m40 (55.07 fC), because the short pulse bench has no train and the optimiser held the lone DN charge within 0.23 fC of its limit.

### 6.9 Least area

`make least-area` runs `lompar minimum blocks/charge_pump --front area --objective area --starts 1 --resume` in the background and writes fronts/charge_pump/area/. The problem minimises the core area of the area model over the 31 sizes of section 6.1 from the designer's sizing, with every other rule of section 6.2 at 21 corners and the window fixed at 0.45 V to 1.35 V, and leaves the area row out (design review W2). The phase margin, charge and overlap rows join the solve when a solution misses them (section 4.2).

The run is recorded in fronts/charge_pump/area/log.txt. It started from the designer's sizing at 9604 um2 with six workers and was stopped after 6 Jacobians at 7681 um2, to add the crossing rounds of section 4.3. Resumed from its checkpoint with eight workers, it took 13 more Jacobians, 39 trial points and 10,284 vector-corners (8,728 s, 49,388 s of simulator CPU). Its DC rows met, the solve first ended at 7670 um2, where the phase margin missed 60 deg by 4.3 deg at sf_1v62_m40 (0.45 V, UP alone), so the phase margin rows of six corners joined and the solve ended at 7689.7 um2. The first crossing round moved 16 sizes across their bin edges, and its phase one began with 10 rows broken (first ota_offset(ota:lo:up)@ss_1v62_m40). It was stopped there, and one more resumed solve (1 Jacobian, 6 trial points, 799 vector-corners, 2,102 s of simulator CPU) wrote the minimum and its active table. The least area found is therefore 7689.7 um2, against 5000 um2, after 20 Jacobians in all. The area of each part at the minimum is given in the table below.

| Part | Designer's sizing (um2) | Least area (um2) |
|---|---|---|
| cp_dn_stage | 741.3 | 562.9 |
| cp_up_stage | 893.5 | 817.3 |
| cp_bias | 2028.3 | 1610.5 |
| cp_driver | 225.0 | 225.0 |
| cp_ota | 5716.2 | 4474.1 (stack 927.5) |
| core | 9604.2 | 7689.7 |

Two things hold the minimum. Sixteen of the 31 sizes stop 10 nm short of an interior bin edge of their model, eleven widths at 7 um (the stage cascodes, pair_n, top, steer_n, bottom, the VBP cascode and the VM feed, the top cascodes and out_n) and five lengths (dn_cascode_l at 1 um, up_cascode_l at 0.5 um, pair_n_l and pair_p_l at 2 um). The rows at their limits are the saturation of the stage sources and cascodes at the window edges (up_cascode and up_source at V_hi, dn_cascode and dn_source at V_lo), of the OTA's bottom sources, bottom cascode and top cascode at V_lo, the offset at V_lo (fs_1v62_m40), random_mismatch_neg at sf_1v62_m40, and the phase margin at sf_1v62_m40. fronts/charge_pump/area/active.txt lists them with the change of area for each unit relaxed. Those changes are implausibly small (0.24 um2 for a volt of the UP cascode's saturation margin, the largest), and no re-solve has checked them, so they are not used here and stand as an open finding.

`lompar rules blocks/charge_pump --sizing` on the minimum, rounded to the 5 nm grid (fronts/charge_pump/area/minimum.toml), meets 232 of 244 rules. Ten saturation rows miss by at most 0.23 mV, the phase margin by 0.02 deg and the area row by 2692 um2, each within or near the solver's tolerance of a tenth of a millivolt. The minimum therefore does not become the designer's sizing, which stays the one of section 6.6.

The area row stays out of reach with this topology. Of the 7690 um2 at the minimum, the stages, bias network and driver take 3216 um2 and the capacitor stack 928 um2, which leaves 856 um2 for the OTA's other devices against 3547 um2 used. One attempt, this run, is recorded against the three that the area row asks for (charge_pump:spec:core_area). A second and a third attempt, a solve that crosses the bin edges in further rounds and a change of topology aimed at the rows above, were not made.

## 7 Cells

The output stages are drawn as cells of their own, placed later in the top cell charge_pump. Their ports are listed in the tables below.

The DN output stage cp_dn_stage has the following ports.

| Port | Direction | Function |
|---|---|---|
| NBIAS | input | gate of the nfet source units |
| NCAS | input | static cascode gate |
| DN, DNB | input | steering pair, DN closes the OUT path |
| OUT | output | pump current, sunk |
| DUM | inout | dummy node, held at the OUT voltage |
| VSS | supply | ground and substrate ring |

The UP output stage cp_up_stage has the following ports.

| Port | Direction | Function |
|---|---|---|
| PBIAS | input | gate of the pfet source units |
| PCAS | input | static cascode gate |
| UP, UPB | input | steering pair, UPB low closes the OUT path |
| OUT | output | pump current, sourced |
| DUM | inout | dummy node, held at the OUT voltage |
| VDD | supply | supply and n-well ring |

## 8 Output stages

### 8.1 Topology and sizing

Each stage holds five source units, one static cascode and a pair of single-type steering switches at the cascode drain Y. The DN stage uses nfet_01v8 throughout, and the UP stage pfet_01v8. A switch is strong at the window edge where its stack is tight (DN at 0.45 V, UP at 1.35 V) and drops at most 20 mV there. At the other edge it works as a second cascode, which its stack has the headroom for. No bleed transistor is needed, because no node of the stage is left idle while its path is open.

Widths are per finger. The sizes are kept in blocks/charge_pump/sizing.toml, from which both the netlist and the layout are generated, and are listed in the table below.

| Group | DN stage (nfet_01v8) | UP stage (pfet_01v8) |
|---|---|---|
| source | 5 units of 2 x 10/1.6 | 5 units of 4 x 14.3/0.75 |
| cascode | 15 x 10/1.05 | 20 x 11.4/0.6 |
| switch | 2 x 3.5/0.15 each | 4 x 6/0.15 each |

The DN switch was widened from 2 x 2.5/0.15, which dropped 23.4 mV at ss_1v62_125 on the schematic (`signoff sim signoff/charge_pump.toml stage_dc --schematic`). The cascodes were lengthened from 0.5 um to 1 um, and the UP cascode widened from 10 to 20 fingers, for the current at the window edges (section 5.2). The saturation rule of the sizing problem then moved every group again (section 6.6). At 1.35 V from 1.62 V the UP source, cascode and switch share 0.27 V, so both UP groups run at a W/L near 19 in weak inversion, where each needs only the rule's 0.1 V. The DN stack has room for more overdrive, so its sources are longer, which also lowers their share of the mismatch estimate, and 15 cascode fingers keep the DN cascode near weak inversion at 0.45 V.

### 8.2 Layout

Each stage lies inside a closed tap ring (p+ for the DN stage, n+ in the n-well for the UP stage). The source units fill one row, or several equal rows where that gives a smaller cell (one row in both stages at these sizes), each with a dummy finger at both ends whose gate is tied to the rail, and a tap strip of the rail runs above every source row, so no diffusion lies further than 14.9 um from a tap. The cascode and the switch pair share one band above them, and the switches share the Y diffusion. A rail bar in poly, li1, met1 and met2 runs across the ring under that band, and a rail wall of the same layers stands between the cascode and the switches. The trunks of the bias, cascode gate, X, Y, OUT and DUM nets run left of the ring and the switch gate trunks right of it, so the rail lies between every switch gate line and every bias line. Every port is labelled on met1 in the top cell. The figures below come from `signoff run signoff/charge_pump.toml` on the committed sources.

| Cell | Size | Area | Wiring capacitance |
|---|---|---|---|
| cp_dn_stage | 29.55 um x 25.09 um | 741.3 um2 | 99.7 fF |
| cp_up_stage | 28.92 um x 30.90 um | 893.5 um2 | 248.7 fF |

The coupling from each switch gate to each bias or cascode-gate net is read from Magic's extraction by `make coupling`, which fails above 0.1 fF for any pair. The figures are given in the table below, beside those of the source-side layout of commit 3c83044.

| Pair | Now (fF) | Source-side layout (fF) |
|---|---|---|
| DN to NBIAS, NCAS | 0.000, 0.000 | 0.130, 0.049 |
| DNB to NBIAS, NCAS | 0.000, 0.000 | 4.094, 0.045 |
| UPB to PBIAS, PCAS | 0.000, 0.000 | 4.354, 0.053 |
| UP to PBIAS, PCAS | 0.000, 0.000 | 0.768, 0.045 |

Magic couples only facing edges, so a shielded pair reads as zero. The nearest approach is a switch gate bar about 1.1 um from the cascode poly, behind the rail wall.

### 8.3 Characterisation

Two benches drive the extracted stages from a copy of the block's bias network (section 5.2), written into each deck under a name of its own and fed an ideal 10 uA, so that the stages can be judged after extraction before the bias network is drawn. stage_dc holds both pumps on with OUT and DUM swept together over 0.45 V, 0.9 V and 1.35 V. stage_pulse holds OUT and DUM at 0.9 V and applies one 1 ns pulse after the DC operating point in each of three drive cases, and a train of twenty at 25 MHz in the first. In the overlap case the steering pair is make-before-break with 100 ps of overlap at each edge, and the mean of the two gate widths is 1 ns. In the late and early cases the OUT gate is exactly 1 ns wide and its complement comes 80 ps late or 80 ps early, as from a PFD that forms the complement with one inverter, so one edge of each pulse breaks before it makes. Each case has its own bias and stages. The transient uses Gear integration, because the trapezoidal rule left a spurious current of tens of nA on the sources that hold OUT after each train pulse. The idle current, averaged over 5 ns before each pulse, is taken off every charge.

Each stage may move its output current by 1% between the window centre and either edge. The mismatch_window row allows 3% between UP and DN, so two stages moving apart by 1% each leave 1% for the mismatch at the centre. The results over the 21 corners of the specification after extraction, from `signoff run signoff/charge_pump.toml` in CI, are given in the table below.

| Row | Limit | Worst | At |
|---|---|---|---|
| dn_stage_charge_rest | 45 fC to 55 fC | 49.49 fC (49.49 to 49.92) | ss_1v98_m40 |
| up_stage_charge_rest | 45 fC to 55 fC | 49.18 fC (49.18 to 49.51) | ff_1v98_125 |
| dn_stage_rest_loss | 1 fC | 0.49 fC | sf_1v98_125 |
| up_stage_rest_loss | 1 fC | 0.49 fC | ff_1v62_125 |
| dn_stage_charge_skew | 45 fC to 55 fC | 46.90 fC (46.90 to 52.49) | fs_1v62_125 |
| up_stage_charge_skew | 45 fC to 55 fC | 46.80 fC (46.80 to 52.01) | ss_1v62_m40 |
| dn_stage_current_edges | -1% to 1% | -0.07% | ff_1v98_125 |
| up_stage_current_edges | -1% to 1% | -0.44% | ff_1v62_125 |
| dn_switch_drop, at 0.45 V | 20 mV | 16.1 mV | ss_1v62_125 |
| up_switch_drop, at 1.35 V | 20 mV | 18.8 mV | sf_1v98_m40 |

`make study` puts an ammeter between Y and each steering switch of the extracted stages in the overlap case and integrates its current over the parts of the lone pulse. The charges in fC at tt, counted in the direction of the pump current, are given in the table below.

| Stage | Switch | Before | Start overlap | Body | End overlap | Tail |
|---|---|---|---|---|---|---|
| DN | OUT | 0.00 | 7.38 | 43.69 | -0.83 | -0.09 |
| DN | DUM | 47.51 | -0.76 | -0.08 | 7.33 | 996.35 |
| UP | OUT | 0.00 | 8.93 | 43.33 | -1.58 | -0.09 |
| UP | DUM | 47.49 | -1.48 | -0.09 | 8.89 | 995.44 |

Both stages share each overlap alike between their switches, and the OUT switch carries 50.2 fC (DN) and 50.6 fC (UP) in all. Y moves by at most 28 mV (DN) and 37 mV (UP) from its rest level during the pulse at tt, and by at most 43 mV at sf_1v98_125, from the same run.

### 8.4 Source-side record

The first stages steered each source between two cascodes at the cascode sources, with a bleed transistor of about 1 uA on each cascode source. The figures in this section were measured on commit 3c83044 by `signoff run` and by that commit's `make study`, and they are the reason the topology changed. After extraction a lone pulse delivered 43.6 fC (DN, sf_1v98_m40) and 59.8 fC (UP, sf_1v98_125). The switch drops were 15.0 mV and 13.8 mV and the rest losses 0.15 fC and 0.53 fC.

Without the bleed transistors the idle cascode source drifted during a long rest, and the first pulse lost charge against a running train. The charges in fC on the schematic are given in the table below.

| Corner | Bleed | DN from rest | DN in train | UP from rest | UP in train |
|---|---|---|---|---|---|
| tt | with | 48.4 | 48.4 | 50.6 | 50.8 |
| tt | without | 36.7 | 47.2 | 42.4 | 52.6 |
| ss_1v62_m40 | with | 48.4 | 48.4 | 49.0 | 49.2 |
| ss_1v62_m40 | without | 38.4 | 47.3 | 38.3 | 49.6 |
| ff_1v98_125 | with | 48.2 | 48.2 | 52.2 | 52.4 |
| ff_1v98_125 | without | 35.1 | 47.1 | 46.0 | 54.6 |

A half-size dummy switch on each OUT cascode source, driven by the exact complement of the OUT switch gate, took 5 fC to 7 fC off the UP excess and made the DN deficit larger (tt: DN 45.2 fC to 43.5 fC, UP 56.6 fC to 51.7 fC, extracted). Ammeters on the switches showed that the DN DUM switch took 6.7 fC of the 8.1 fC of the end overlap at tt, against 6.3 fC of 12.1 fC in the UP stage, because the idle cascode source sat 89 mV above the source drain (DN) and 79 mV below it (UP). The drawn stages also ran DNB beside NBIAS and UPB beside PBIAS (4.09 fF and 4.35 fF).

## 9 Repository

The project's folders are listed in the table below.

| Folder | Contents |
|---|---|
| lompar/ | the Python package: problem form, model (batches over corners), trust-region solver, NBI, sensitivities, baselines, spacing, front file and checkpoint, analytic cases, sizing file reader, evaluator, Pelgrom table reader, rule report, command line |
| blocks/charge_pump/ | sizing file, netlist generator and generated netlist of every part, sizing problem, front check through the sign-off benches |
| fronts/charge_pump/window/ | front A as far as it is computed: front file, analysis files, log, checkpoint and batch records |
| fronts/charge_pump/area/ | the least-area minimum: its sizing, active-constraint table, log and checkpoint |
| benches/ | bench generators, the generated ngspice decks, the kit's Pelgrom table and its pair Monte Carlo, and the studies outside CI (switch charges, supply current by part, noise budget, long Monte Carlo, OTA offset Monte Carlo, OTA drive at 55 uA, start-up, plots, evaluator cost) |
| layout/ | kit tables, device generators, the output stage generator, the coupling report and the area model with its fit |
| signoff/ | configuration, copy of the locked limits, pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | design review table and the datasheet plots |
