# lompar

## 1 Design

lompar sizes SKY130 analog blocks by normal-boundary intersection, maps the Pareto trade-offs of a block, and carries a chosen sizing through layout and sign-off. Its first block is the charge pump of a PLL for clock IP that must hold from 1.62 V to 1.98 V and from -40 C to 125 C.

The optimiser computes the individual minima and an evenly spread Pareto front of any problem that supplies objectives and rules at a batch of parameter vectors, following "Performance Trade-off Analysis of Analog Circuits By Normal-Boundary Intersection" (section 3.3). It lists the rules that hold each front point with their sensitivities, and computes the weighted-sum and constraint-method fronts beside it. It is proved on five analytic fronts (section 4). The circuit problems of the charge pump are not written yet.

The charge pump steers a 50 uA source current between OUT and a dummy node DUM through a pair of triode switches, each followed by a cascode. Its UP and DN output stages are drawn and pass DRC, LVS and extraction. The bias network, the OTA that holds DUM and the top cell are not built yet, and every item still open is listed in signoff/pending.

Each cascode source is held by a bleed transistor that carries about 1 uA while its path is idle. Without it that node drifts towards cut-off during a long rest, and the first 1 ns pulse after the rest delivers about 10 fC less than a pulse in a running 25 MHz train (section 6.3).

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

The Python packages are numpy, scipy (1.15 or later), matplotlib, spicelib and klayout, with pytest for the tests. All are installed from PyPI as named.

## 4 Optimiser

### 4.1 Problem form

A problem holds named parameters with a box, two or more named objectives, each minimised or maximised, and named rule rows of the form c(p) >= 0. Sizing rules, box constraints and specifications all take that form. A row of a problem with corners is named RULE(DEVICE)@CORNER. Parameters reach SLSQP scaled to [0, 1], objectives and rules divided by their own scales, and gradients come from forward differences, all m + 1 points of one gradient in one batch. The step is the problem's own (1e-3 by default, 1e-7 in the analytic cases). A value that is missing or not finite is an evaluation error and never a zero.

The saturation rule is vds - max(vgs - Vth, 0) >= 0.1 V, from magnitudes. Above threshold it is the reference's rule. Below threshold it asks vds >= 0.1 V, because a negative overdrive would add margin that a weakly inverted device does not have.

### 4.2 Front

`lompar front CASE` takes a case file (.toml) or a block folder that holds problem.py. The steps follow the reference's sections 3.3.2 and 3.3.3.

1. Each objective is minimised alone from 8 starts of a fixed-seed Latin hypercube, and the best feasible result is kept. The others are then minimised in turn with that objective held at its minimum (the lexicographic step). An infeasible or failed start is followed by the next. When all fail the run stops.
2. f_min, f_max, the normalisation and F follow equations (9) to (12), and n~ = -F 1 follows equation (14). An objective whose range over the minima is below 1e-9 of its magnitude stops the run with an error that names the objectives, and no front is written.
3. The weights follow equation (16). Each NBI point maximises t by SLSQP, with the equality of equation (15) for a problem without corners. With corners every corner's normalised value must lie below the point on the quasi-normal, and a point where no corner of an objective meets it is reported as weakly Pareto.
4. The points are solved inward from both individual minima, each from the nearest solved point. SLSQP takes no starting Hessian, so only p and t are carried over.

Each solve is limited to 100 SLSQP iterations and 400 evaluated batches. A point that fails, or reaches either count, is written as failed with its reason, and the sweep goes on. Every point is appended to front.csv as soon as it is known, and `--resume` keeps the points already there. The columns of front.csv are listed in the table below.

| Column | Content |
|---|---|
| point, kind | index of the weight vector, minimum or nbi |
| w_NAME | weight of each objective |
| t | distance along the quasi-normal, normalised |
| objective names | worst case over corners, in the objective's own sign and unit |
| parameter names | sizing in the parameters' own units |
| status | pareto, weak or failed |
| nit, nfev, npoints | SLSQP iterations, evaluated batches, parameter vectors |
| message | reason for a failure, or the starts used by a minimum |

### 4.3 Active rules and sensitivities

At each NBI point the multipliers of the rule rows are read from SLSQP. SciPy lists the equality rows of equation (15) first, so the rules follow them. The multiplier of a bound that holds is recovered from stationarity, as the gradient of the goal less the sum of each row's multiplier times its gradient, on that parameter. With noise SLSQP can stop where its last subproblem had dropped an active row. Where its multipliers leave a residual above 0.05 on the free parameters and t, they are refitted to stationarity over the rows that hold, by bounded least squares, and the point's message says so.

A row is active when its multiplier exceeds 1e-3 of the largest at the point and its value lies within max(10 ftol, the rule's measured noise), which is 1e-5 of the rule's scale with the default ftol of 1e-6. A row within tolerance with a smaller multiplier is weakly active. A large multiplier on a row that does not hold marks the point as unconverged. The sensitivity of objective i to rule j follows equation (21), in the objective's own unit and sense per unit of the rule, where dt*/d eps_j is minus SciPy's multiplier. Each one is checked by solving the point again from the same warm start with the row held 1e-3 of its scale tighter, and must agree within 20% and in sign.

`lompar front` writes active.csv and active.txt, with a row for each rule and objective and a column for each NBI point as in Table 1 of the reference, and sensitivity.csv with every check. The individual minima are not solutions of equation (15) and have no column.

### 4.4 Baselines and spacing

The weighted sum of equation (6) is solved on the normalised objectives with the same weights as NBI. The constraint method of equation (7) minimises the first objective with each of the others held below k - 1 bounds evenly spaced between the individual minima. Both write the front format, to weighted_sum.csv and constraint.csv, and a bound that cannot be met is written as infeasible and never plotted or counted. For each front, spacing.txt gives the gaps between neighbouring points in normalised objectives, the ratio of the largest to the smallest, and every point whose gap to its nearest neighbour is below a quarter of the mean gap, which is reported as clustered. compare.png overlays the three fronts.

### 4.5 Analytic cases

Five cases with known fronts and known sensitivities are kept in tests/cases/nbi and are listed in the table below. The figures come from `lompar front tests/cases/nbi/NAME.toml` with the default settings (k = 6, 8 starts, ftol 1e-6). The distance is that of the farthest of the seven points from the known front in normalised objectives, and the sensitivity error is the largest relative difference between a predicted sensitivity and the re-solve.

| Case | Front | Active rows | Largest distance | Sensitivity error | Batches per NBI point |
|---|---|---|---|---|---|
| convex | lower-left quarter of the unit circle about (1, 1) | circle | 2.1e-7 | 0.032% | 3 to 5 |
| nonconvex | f2 = 1 - f1 + 0.06 sin(2 pi f1), beyond the hull for f1 below 0.5 | bulge | 6.3e-7 | 0.032% | 2 to 4 |
| two_corner | upper envelope of circles about (1, 1.2) at corner a and (1.2, 1) at corner b | circle@b below f1 = 0.4, circle@a above | 1.0e-5 | 0.035% | 3 to 4 |
| knee | f2 = (exp(-20 f1) - exp(-20)) / (1 - exp(-20)) | knee | 4.6e-8 | 0.20% | 2 to 8 |
| bound | convex front lowered by 0.2, with f2 falling in p3 up to its box | circle, upper_bound(p3) | 2.1e-7 | 0.032% | 3 to 5 |

The same runs print the largest relative difference of a predicted sensitivity from the case's closed form, which is 2.1e-6 or less in every case. The individual minima take 24 to 121 batches each, over their 8 starts and the lexicographic step. tests/test_sensitivity.py repeats the convex case with 1e-5 of uniform noise on the circle rule and a forward step of 1e-3, as a circuit problem would have. It requires the circle rule at every point, sensitivities within 5% of the closed form, and every re-solve check to pass.

The spacing of the three fronts is given in the table below, as the ratio of the largest to the smallest gap with the number of clustered points, from the same runs.

| Case | NBI | weighted sum | constraint method |
|---|---|---|---|
| convex | 1.24, none | 1.63, none | 3.45, none |
| nonconvex | 1.01, none | infinite, 6 | 1.35, none |
| two_corner | 1.23, none | 1.48, none | 3.86, none |
| knee | 1.35, none | 16.1, 4 | 5.49, none |
| bound | 1.24, none | 1.63, none | 3.45, none |

On the nonconvex case every weighted-sum point falls on an individual minimum or at f1 = 0.75, and none reaches the stretch from 0 to 0.715 that bulges beyond the hull, where NBI places three points. On the knee case the weighted sum puts four points within 0.17 of each other at the knee.

A planted fault, tests/faults/quasi_normal_sign.patch, flips the sign of n~, and the [[fault]] entry quasi_normal_sign requires `make test-nbi` (tests/test_nbi.py and tests/test_sensitivity.py) to fail on it. With 1e-5 of noise the knee case's flat tail makes the knee rule and the bound p2 >= 0 nearly parallel at one point. There the bound's re-solve check passed with one BLAS thread, as `make test` runs, and failed with eight, so the case is kept in tests/test_sensitivity.py as a listed miss that does not gate CI.

## 5 Cells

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

## 6 Output stages

### 6.1 Sizing

The first sizing is by hand, with the 0.27 V of the UP stack at 1.62 V and OUT = 1.35 V in mind. Widths are per finger. The sizes are kept in blocks/charge_pump/sizing.toml, from which both the netlist and the layout are generated, and are listed in the table below.

| Group | DN stage (nfet_01v8) | UP stage (pfet_01v8) |
|---|---|---|
| source | 5 units of 2 x 10/1 | 5 units of 4 x 10/1 |
| switch | 2 x 2.5/0.15 each | 4 x 6/0.15 each |
| cascode | 5 x 10/0.5 each | 10 x 10/0.5 each |
| bleed | 1 x 2/1 each | 1 x 4/1 each |

### 6.2 Layout

Each stage is a stack of device rows inside a closed tap ring (p+ for the DN stage, n+ in the n-well for the UP stage). The source row has a dummy finger at each end with its gate tied to the rail. Sources and drains are strapped in li1 and met1, joined per net in met2, and brought to met1 trunks left of the ring, where every port is labelled. The figures below come from `signoff run signoff/charge_pump.toml` on the committed sources.

| Cell | Size | Area | Wiring capacitance |
|---|---|---|---|
| cp_dn_stage | 22.34 um x 31.64 um | 706.7 um2 | 101.1 fF |
| cp_up_stage | 35.19 um x 37.25 um | 1310.8 um2 | 308.4 fF |

### 6.3 Characterisation

Two benches drive the extracted stages from a bench bias: an ideal 10 uA reference into a low-voltage cascode replica of one unit, whose cascode gate sits 0.25 V above the bias node. stage_dc holds both pumps on with OUT and DUM at each window edge. stage_pulse holds OUT and DUM at 0.9 V and applies one 1 ns pulse after the DC operating point, then a train of twenty at 25 MHz. The steering pair is make-before-break with 100 ps of overlap at each edge, and the mean of the two gate widths is 1 ns. The idle bleed current is subtracted from every charge.

The results over the 21 corners of the specification, from the same run, are given in the table below.

| Row | Limit | Worst | At |
|---|---|---|---|
| dn_switch_drop | 20 mV | 15.0 mV | ss_1v62_125 |
| up_switch_drop | 20 mV | 13.8 mV | sf_1v62_m40 |
| dn_stage_rest_loss | 1 fC | 0.15 fC | fs_1v98_125 |
| up_stage_rest_loss | 1 fC | 0.53 fC | ss_1v98_m40 |
| dn_stage_charge_rest | 45 fC to 55 fC | 43.6 fC | sf_1v98_m40 |
| up_stage_charge_rest | 45 fC to 55 fC | 59.8 fC | sf_1v98_125 |

The two charge rows are not met, and they stand in signoff/pending. The DN stage delivers up to 6.4 fC too little and the UP stage up to 9.8 fC too much, so a simultaneous pulse would also miss the 10 fC net-charge row of the block.

`make study` runs the stage_pulse bench under two variants of the stages, each against the stages as they are. Its first part runs the schematic with and without the bleed transistors. The charges in fC are given in the table below.

| Corner | Bleed | DN from rest | DN in train | UP from rest | UP in train |
|---|---|---|---|---|---|
| tt | with | 48.4 | 48.4 | 50.6 | 50.8 |
| tt | without | 36.7 | 47.2 | 42.4 | 52.6 |
| ss_1v62_m40 | with | 48.4 | 48.4 | 49.0 | 49.2 |
| ss_1v62_m40 | without | 38.4 | 47.3 | 38.3 | 49.6 |
| ff_1v98_125 | with | 48.2 | 48.2 | 52.2 | 52.4 |
| ff_1v98_125 | without | 35.1 | 47.1 | 46.0 | 54.6 |

Its second part runs the extracted stages with a half-size dummy switch added on each OUT cascode source, driven by the exact complement of the OUT switch gate. Such a dummy takes back the gate charge that the switch leaves on that node at each edge. The charges from rest in fC are given in the table below.

| Corner | DN as drawn | DN with dummy | UP as drawn | UP with dummy |
|---|---|---|---|---|
| tt | 45.2 | 43.5 | 56.6 | 51.7 |
| sf_1v98_m40 | 43.6 | 41.7 | 55.3 | 50.7 |
| sf_1v98_125 | 46.6 | 44.5 | 59.8 | 52.5 |

About 5 fC to 7 fC of the UP excess is therefore gate charge of the 24 um pfet switch. The dummies are not part of the design, since they need a complement of the OUT switch gate with the same timing, which the steering driver of the whole block must provide.

The same dummy makes the DN deficit larger, so that deficit has another cause. The third part of `make study` puts an ammeter in series with each steering switch of the extracted stages at tt and integrates its current over the parts of the lone pulse. The charges in fC, counted in the direction of the pump current, are given in the table below.

| Stage | Switch | Start overlap | Body | End overlap | Tail |
|---|---|---|---|---|---|
| DN | OUT | 12.04 | 31.30 | 1.31 | 0.71 |
| DN | DUM | -0.12 | 0.26 | 6.74 | 997.24 |
| UP | OUT | 15.24 | 32.79 | 5.77 | 2.72 |
| UP | DUM | 0.69 | 0.74 | 6.33 | 980.33 |

In the DN stage the DUM switch takes 6.7 fC of the 8.1 fC that flow in the end overlap, against 6.3 fC of 12.1 fC in the UP stage, so the DN OUT switch is starved there. As the end overlap starts, the idle DUM cascode source of the DN stage sits 89 mV above the source drain, and that of the UP stage 79 mV below it, from the same run. Why the two stages share the overlap so differently is not found yet.

## 7 Repository

The project's folders are listed in the table below.

| Folder | Contents |
|---|---|
| lompar/ | the Python package: problem form, NBI, sensitivities, baselines, spacing, front file, analytic cases, sizing file reader, command line |
| blocks/charge_pump/ | sizing file, netlist generator and generated netlist |
| benches/ | bench generators and the generated ngspice decks |
| layout/ | kit tables, device generators and the output stage generator |
| signoff/ | configuration, copy of the locked limits, pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | design review table |
