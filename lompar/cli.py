# ----------------------------------------------------------------------------
# cli.py      lompar command line
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import sys
from pathlib import Path

from lompar import analytic, front, nbi
from lompar.problem import ProblemError

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CASE = ROOT / "tests" / "cases" / "nbi" / "convex.toml"


def load_problem(case):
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
    return module.problem()


def run_front(args):
    problem = load_problem(args.case)
    settings = nbi.Settings(k=args.k, starts=args.starts, seed=args.seed,
                            maxiter=args.maxiter, max_batches=args.max_batches)
    out = Path(args.out or ROOT / "build" / "fronts" / Path(args.case).stem)
    path = out / "front.csv"
    model = nbi.Model(problem, settings)

    done = []
    if args.resume and path.exists():
        done = front.read(path, problem, model)
    elif not args.resume:
        for stale in (path, out / "front.png"):
            stale.unlink(missing_ok=True)
    writer = None

    def record(point):
        nonlocal writer
        if writer is None:
            writer = front.Writer(path, problem, model, resume=args.resume)
        writer(point)

    result = nbi.compute(problem, settings, done, record)
    if writer is None:
        front.Writer(path, problem, model, resume=args.resume)
    known = getattr(problem, "front", None)
    front.plot(out / "front.png", problem, model, result.points, known)
    report(problem, model, result, known, sys.stdout)
    print(f"wrote {path} and {out / 'front.png'}")
    return 0 if all(point.solved for point in result.points) else 1


def report(problem, model, result, known, stream):
    names = [item.name for item in problem.objectives]
    head = (["point", "kind"] + [f"w_{name}" for name in names] + ["t"] + names
            + ["status", "nit", "nfev", "npoints"] + (["distance"] if known else []))
    print("  ".join(f"{item:>10}" for item in head), file=stream)
    largest = 0.0
    for point in result.points:
        cells = [str(point.index), point.kind] + [f"{value:.4f}" for value in point.weights]
        cells.append(f"{point.t:.6f}")
        own = model.own(point.g) if point.g is not None else [float("nan")] * len(names)
        cells += [f"{value:.6g}" for value in own]
        cells += [point.status, str(point.nit), str(point.nfev), str(point.npoints)]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lompar")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("front", help="individual minima and NBI front of a problem")
    command.add_argument("case", nargs="?", default=str(DEFAULT_CASE),
                         help="case file (.toml) or block folder; the convex case by default")
    command.add_argument("--out", help="folder for front.csv and front.png")
    command.add_argument("-k", type=int, default=6, help="points per dimension")
    command.add_argument("--starts", type=int, default=8)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--maxiter", type=int, default=100)
    command.add_argument("--max-batches", type=int, default=400)
    command.add_argument("--resume", action="store_true",
                         help="keep the points already in front.csv")
    args = parser.parse_args(argv)
    try:
        return run_front(args)
    except (analytic.CaseError, ProblemError, nbi.FrontError) as error:
        print(f"lompar: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
