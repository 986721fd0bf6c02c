# ----------------------------------------------------------------------------
# cli.py      lompar command line
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

from lompar import analytic, baselines, front, nbi, sensitivity, spacing
from lompar import report as margins
from lompar.problem import EvaluationError, ProblemError
from lompar.pelgrom import PelgromError
from lompar.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CASE = ROOT / "tests" / "cases" / "nbi" / "convex.toml"


def load_problem(case, **settings):
    """A problem from a case file (.toml) or a block folder with problem.py."""
    case = Path(case)
    if case.suffix == ".toml":
        return analytic.load(case)
    script = case / "problem.py"
    if not script.is_file():
        raise ProblemError(f"{case}: neither a case file (.toml) nor a folder with problem.py")
    spec = importlib.util.spec_from_file_location(f"{case.name}_problem", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "problem"):
        raise ProblemError(f"{script}: defines no problem()")
    return module.problem(**settings)


def run_rules(args):
    """Every rule of a block's sizing with its worst margin and corner."""
    settings = {"sizing": Path(args.sizing)} if args.sizing else {}
    problem = load_problem(args.case, **settings)
    start = getattr(problem, "start", None)
    if start is None:
        raise ProblemError(f"{args.case}: the problem has no start sizing")
    evaluation = problem.evaluate(np.atleast_2d(start))
    rules, values = list(problem.rules), list(evaluation.rules[0])
    if not args.dc_only and hasattr(problem, "evaluate_solution"):
        rules += problem.solution_rules
        values += list(problem.evaluate_solution(np.atleast_2d(start))[0])
    rows = margins.worst(rules, values)
    corners = max(1, len(getattr(problem, "corners", [])))
    print(f"{problem.title}: {len(rules)} rows, {len(rows)} rules at {corners} corners")
    print("\n".join(margins.table(rows)))
    for name in getattr(problem, "edges", lambda point: [])(start):
        print(f"on a model bin edge: {name}")
    missed = [row for row in rows if not row.met]
    print(f"{len(rows) - len(missed)} of {len(rows)} rules met at every corner")
    return 1 if missed else 0


def front_settings(args, problem):
    """Settings from the command line, then the problem file, then the defaults."""
    chosen = dict(getattr(problem, "settings", {}) or {})
    unknown = sorted(set(chosen) - set(nbi.SETTING_NAMES))
    if unknown:
        raise ProblemError(f"the problem's settings name {unknown[0]!r}, which is no setting")
    for name in ("k", "starts", "seed", "jacobians", "trials"):
        value = getattr(args, name, None)
        if value is not None:
            chosen[name] = value
    if args.all_corners:
        chosen["every_corner"] = True
    return nbi.Settings(**chosen)


def run_front(args):
    problem = load_problem(args.case, **({"front": args.front} if args.front else {}))
    settings = front_settings(args, problem)
    if args.out:
        out = Path(args.out)
    elif Path(args.case).suffix == ".toml":
        out = ROOT / "build" / "fronts" / Path(args.case).stem
    else:
        out = ROOT / "fronts" / Path(args.case).name / (args.front or "front")
    path = out / "front.csv"
    model = nbi.Model(problem, settings)
    if args.report:
        return report_only(out, problem, model)

    done = []
    activities, checks, analysed = [], [], set()
    checkpoint = front.Checkpoint(out / "checkpoint.json", problem)
    if args.resume and path.exists():
        done = front.read(path, problem, model)
        activities, checks, analysed = sensitivity.read_analysis(out, problem)
    if args.resume and checkpoint.path.exists():
        checkpoint.read()
        model.checkpoints = dict(checkpoint.solves)
        for point in done:
            state = checkpoint.points.get(point.index)
            if state is not None:
                point.x = state.x
                point.extra["state"] = state
    elif not args.resume:
        for stale in (path, out / "front.png", out / "log.txt", out / "activities.csv",
                      out / "sensitivity.csv", checkpoint.path):
            stale.unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    writer = None

    def record(point):
        nonlocal writer
        if writer is None:
            writer = front.Writer(path, problem, model, resume=args.resume)
        writer(point)
        if point.solved and point.x is not None:
            checkpoint.point(point.index, nbi.warm_start(point))

    def journal(text):
        with (out / "log.txt").open("a") as handle:
            handle.write(text + "\n")
        if Path(args.case).suffix != ".toml":
            print(text, flush=True)

    def analyse(point, known):
        found, checked = sensitivity.analyse_point(model, point, known)
        activities.extend(found)
        checks.extend(checked)
        analysed.add(point.index)
        sensitivity.append_point(out, problem, point, found, checked)

    model.journal = journal
    model.saved = checkpoint.solve
    journal(f"run of {problem.title}: {settings}")
    if done:
        journal(f"resumed with points {', '.join(str(point.index) for point in done)} "
                "from front.csv")
    try:
        result = nbi.compute(problem, settings, done, record, model=model, analyse=analyse)
    except nbi.ConflictError:
        if not args.resume:
            path.unlink(missing_ok=True)
        raise

    # Points read back from front.csv that were never analysed
    for point in result.points:
        if point.kind == "nbi" and point.solved and point.index not in analysed:
            analyse(point, result)
    front.write(path, problem, model, result.points)
    spent = model.vectors
    journal(f"simulated {spent} vector-corners for the front and its sensitivities")
    sensitivity.write_tables(out, problem, result, activities, checks)
    known = getattr(problem, "front", None)
    front.plot(out / "front.png", problem, model, result.points, known)
    written = ["front.csv", "front.png", "active.csv", "active.txt", "sensitivity.csv",
               "log.txt"]

    # Baselines on the same minima and weights
    others = {}
    if settings.baselines:
        others = {"weighted_sum": baselines.weighted_sum(model, result),
                  "constraint": baselines.constraint_method(model, result)}
        for kind, points in others.items():
            front.write(out / f"{kind}.csv", problem, model, points)
        written += ["weighted_sum.csv", "constraint.csv"]
    lines = spacing_report(out, problem, model, others)
    (out / "spacing.txt").write_text("\n".join(lines) + "\n")
    written.append("spacing.txt")
    if len(problem.objectives) == 2 and others:
        solved = {"nbi": result.points}
        solved.update(others)
        front.compare(out / "compare.png", problem, model,
                      {kind: [point for point in points if point.solved]
                       for kind, points in solved.items()})
        written.append("compare.png")

    report(problem, model, result, known, sys.stdout)
    for warning in result.warnings:
        print(f"warning: {warning}")
    print(f"simulated {spent} vector-corners for the front and its sensitivities"
          + (f", {model.vectors - spent} for the baselines" if others else ""))
    print()
    print(open(out / "active.txt").read(), end="")
    if checks:
        largest = max(item.error for item in checks)
        failed = [item for item in checks if not item.passed]
        print(f"sensitivity check: {len(checks) - len(failed)} of {len(checks)} within "
              f"{100 * sensitivity.AGREEMENT:.0f}% and of the same sign, largest error "
              f"{100 * largest:.3g}%")
        for item in failed:
            print(f"  point {item.point} {item.name} {item.objective}: {item.message}")
    if known is not None and known.sensitivities:
        print(f"largest difference from the case's known sensitivities "
              f"{100 * known_difference(model, result, activities, known):.2g}%")
    for kind, points in others.items():
        for point in points:
            if point.status in ("infeasible", "failed"):
                print(f"{kind} point {point.index}: {point.status}: {point.message}")
    print("\n".join(lines))
    print(f"wrote {out}: {', '.join(written)}")
    good = all(point.status in ("pareto", "weak") for point in result.points)
    return 0 if good and all(item.passed for item in checks) else 1


def run_minimum(args):
    """The individual minimum of one objective, with the rows that stop it."""
    settings = {"front": args.front} if args.front else {}
    if args.sizing:
        settings["sizing"] = Path(args.sizing)
    problem = load_problem(args.case, **settings)
    names = [item.name for item in problem.objectives]
    if args.objective not in names:
        raise ProblemError(f"the problem has no objective {args.objective!r}; "
                           f"known: {', '.join(names)}")
    objective = names.index(args.objective)
    settings = front_settings(args, problem)
    out = Path(args.out) if args.out else (ROOT / "fronts" / Path(args.case).name
                                           / (args.front or args.objective))
    out.mkdir(parents=True, exist_ok=True)
    model = nbi.Model(problem, settings)
    checkpoint = front.Checkpoint(out / "checkpoint.json", problem)
    if args.resume and checkpoint.path.exists():
        checkpoint.read()
        model.checkpoints = dict(checkpoint.solves)
    elif not args.resume:
        for stale in ("minimum.csv", "active.csv", "active.txt", "log.txt", "checkpoint.json"):
            (out / stale).unlink(missing_ok=True)

    def journal(text):
        with (out / "log.txt").open("a") as handle:
            handle.write(text + "\n")
        print(text, flush=True)

    model.journal = journal
    model.saved = checkpoint.solve
    unit = problem.objectives[objective].unit

    # Written after the first minimum and after each round that gains, so
    # that a run stopped in a later round keeps its best minimum
    def publish(point):
        point.index = 0
        front.write(out / "minimum.csv", problem, model, [point])
        best = model.own(point.g)[objective] if point.g is not None else float("nan")
        journal(f"{point.status}: {args.objective} {best:.6g} {unit} after {point.jacobians} "
                f"Jacobians, {point.trials} trial points and {point.vectors} vector-corners; "
                f"{point.message}")
        if not point.solved:
            return []
        found = sensitivity.minimum_activities(model, point, objective)
        spans = problem.spans(point.x)
        lines = [f"{'row or bound':<52}{'state':<13}{'value':>12}  {'unit':<5}"
                 f"{'d ' + args.objective + ' per unit relaxed':>28}"]
        with (out / "active.csv").open("w") as handle:
            handle.write(f"name,kind,state,value,unit,multiplier,change_{unit}_per_unit\n")
            for item in sorted(found, key=lambda item: item.sensitivity[objective]):
                scale = (model.rules[item.index].scale if item.kind == "rule"
                         else spans[item.index])
                value = item.value * scale
                change = item.sensitivity[objective]
                handle.write(f"{item.name},{item.kind},{item.state},{value:.6g},{item.unit},"
                             f"{item.multiplier:.6g},{change:.6g}\n")
                lines.append(f"{item.name:<52}{item.state:<13}{value:>12.4g}  {item.unit:<5}"
                             f"{change:>24.4g} {unit}")
        (out / "active.txt").write_text("\n".join(lines) + "\n")
        writer = getattr(problem, "write_sizing", None)
        if writer is not None:
            writer(problem.unscale(point.x), out / "minimum.toml",
                   f"the minimum of {args.objective} in {out.name}/minimum.csv")
        return lines

    journal(f"run of {problem.title}, minimum of {args.objective}: {settings}")
    point = nbi.individual_minimum(model, objective)
    lines = publish(point)
    for number in range(1, args.crossings + 1):
        if not point.solved:
            break
        x, moved = nbi.crossed(model, point)
        if not moved:
            journal(f"crossing round {number}: no edge holds the minimum at a cost")
            break
        journal(f"crossing round {number}: {', '.join(moved)}")
        label = f"minimum of {args.objective}, crossing round {number}"
        found = nbi.minimum_from(model, objective, x, label, point.extra.get("transient", ()))
        if not found.solved:
            journal(f"{label}: {found.status}, {found.message}; the minimum before it stands")
            break
        before, after = (model.own(item.g)[objective] for item in (point, found))
        journal(f"{label}: {args.objective} {after:.6g} {unit} against {before:.6g} {unit}")
        if after >= before:
            break
        found.jacobians += point.jacobians
        found.trials += point.trials
        found.vectors += point.vectors
        found.message = "; ".join(filter(None, [point.message, f"{number} crossing rounds"]))
        point = found
        lines = publish(point)
    print("\n".join(lines))
    return 0 if point.status in ("pareto", "weak") else 1


def known_difference(model, result, activities, known):
    """Largest relative difference of an active row's sensitivity from the case's."""
    ranges = model.own(result.f_max) - model.own(result.f_min)
    points = {point.index: point for point in result.points}
    largest = 0.0
    for item in activities:
        if item.state != "active":
            continue
        own = model.own(points[item.point].g)
        for entry in known.sensitivity(own[0]):
            if entry.rule == item.name:
                value = entry(own, ranges)
                largest = max(largest, float(np.max(np.abs(item.sensitivity - value)
                                                    / np.abs(value))))
    return largest


def spacing_report(out, problem, model, others=None):
    """Spacing of each front file, read back from out."""
    nbi_points = front.read(out / "front.csv", problem, model)
    minima = sorted((point for point in nbi_points if point.kind == "minimum"),
                    key=lambda point: int(np.argmax(point.weights)))
    names = [item.name for item in problem.objectives]
    f_min, f_max = nbi.normalisation(minima, names)
    lines = []
    files = [("NBI", "front.csv")]
    if others is None or others:
        files += [("weighted sum", "weighted_sum.csv"), ("constraint method", "constraint.csv")]
    for label, name in files:
        points = [point for point in front.read(out / name, problem, model)
                  if point.status in front.SOLVED]
        values = [(point.g - f_min) / (f_max - f_min) for point in points]
        result = spacing.spacing(label, [point.index for point in points], values)
        lines.append(spacing.describe(result))
    return lines


def report_only(out, problem, model):
    """Plot and tables of the points in a front folder, with nothing solved."""
    path = out / "front.csv"
    if not path.exists():
        raise nbi.FrontError(f"{path}: no such front file")
    points = sorted(front.read(path, problem, model), key=lambda point: point.index)
    activities, checks, _ = sensitivity.read_analysis(out, problem)
    front.plot(out / "front.png", problem, model, points)
    known = nbi.Front(points, None, None, None, None)
    sensitivity.write_tables(out, problem, known, activities, checks)
    vectors = nbi.weights(len(problem.objectives), model.settings.k)
    missing = [str(index) for index in range(len(vectors))
               if index not in {point.index for point in points}]
    for point in points:
        own = model.own(point.g) if point.g is not None else []
        print(f"point {point.index} ({point.kind}): {point.status}, "
              + ", ".join(f"{item.name} {value:.6g}" for item, value in zip(problem.objectives,
                                                                          own))
              + f"; {point.vectors} vector-corners")
    print(f"points not computed yet: {', '.join(missing) or 'none'}")
    print(f"wrote {out}: front.png, active.csv, active.txt, sensitivity.csv")
    return 0


def report(problem, model, result, known, stream):
    names = [item.name for item in problem.objectives]
    head = (["point", "kind"] + [f"w_{name}" for name in names] + ["t"] + names
            + ["status", "jacobians", "trials", "vectors"]
            + (["distance"] if known else []))
    print("  ".join(f"{item:>10}" for item in head), file=stream)
    largest = 0.0
    for point in result.points:
        cells = [str(point.index), point.kind] + [f"{value:.4f}" for value in point.weights]
        cells.append(f"{point.t:.6f}")
        own = model.own(point.g) if point.g is not None else [float("nan")] * len(names)
        cells += [f"{value:.6g}" for value in own]
        cells += [point.status, str(point.jacobians), str(point.trials), str(point.vectors)]
        if known:
            if point.g is None:
                cells.append("-")
            else:
                distance = analytic.front_distance(known, own, model.own(result.f_min),
                                                   model.own(result.f_max))
                largest = max(largest, distance)
                cells.append(f"{distance:.2e}")
        print("  ".join(f"{item:>10}" for item in cells), file=stream)
        if point.status != "pareto" and point.message:
            print(f"{'':>12}{point.message}", file=stream)
    print(f"quasi-normal {result.normal}", file=stream)
    if known:
        print(f"largest distance from the known front {largest:.2e} (normalised)", file=stream)


def solver_options(command):
    """Options of the solver that a front and a minimum share."""
    command.add_argument("--starts", type=int, help="starts of each individual minimum (8)")
    command.add_argument("--seed", type=int)
    command.add_argument("--jacobians", type=int, help="Jacobians a solve (30)")
    command.add_argument("--trials", type=int, help="trial points a solve (60)")
    command.add_argument("--all-corners", action="store_true",
                         help="form every Jacobian at every corner, not the near ones")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lompar")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("front", help="individual minima and NBI front of a problem")
    command.add_argument("case", nargs="?", default=str(DEFAULT_CASE),
                         help="case file (.toml) or block folder; the convex case by default")
    command.add_argument("--out", help="folder for front.csv and front.png")
    command.add_argument("--front", help="which front of a block, as its problem names them")
    command.add_argument("-k", type=int, help="points per dimension (6)")
    solver_options(command)
    command.add_argument("--report", action="store_true",
                         help="plot and tabulate the points already in front.csv, solving none")
    command.add_argument("--resume", action="store_true",
                         help="keep the points already in front.csv")
    command = commands.add_parser("minimum", help="individual minimum of one objective")
    command.add_argument("case", help="block folder with problem.py, or a case file")
    command.add_argument("--front", help="which problem of a block")
    command.add_argument("--objective", required=True, help="the objective to minimise")
    command.add_argument("--out", help="folder for minimum.csv and active.txt")
    solver_options(command)
    command.add_argument("--resume", action="store_true",
                         help="go on from checkpoint.json")
    command.add_argument("--crossings", type=int, default=0,
                         help="rounds that move sizes held on model bin edges across them")
    command.add_argument("--sizing", help="start sizing file of a block, its own by default")
    command = commands.add_parser("rules", help="worst margin of every rule of a sizing")
    command.add_argument("case", help="block folder with problem.py")
    command.add_argument("--sizing", help="sizing file, the block's own by default")
    command.add_argument("--dc-only", action="store_true",
                         help="leave out the ota and short pulse benches")
    args = parser.parse_args(argv)
    try:
        if args.command == "rules":
            return run_rules(args)
        if args.command == "minimum":
            return run_minimum(args)
        return run_front(args)
    except (analytic.CaseError, ProblemError, EvaluationError, SizingError, PelgromError,
            nbi.FrontError) as error:
        print(f"lompar: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
