#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_evaluate.py      Evaluator cost per vector and corner
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import importlib.util
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lompar import evaluate  # noqa: E402

BATCH = 18


def load_problem(folder):
    spec = importlib.util.spec_from_file_location("block_problem", ROOT / folder / "problem.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def batch(problem, count, seed):
    """The start and count - 1 points a thousandth of the box around it."""
    generator = np.random.default_rng(seed)
    span = problem.hi - problem.lo
    points = [problem.start]
    for _ in range(count - 1):
        points.append(np.clip(problem.start + 1e-3 * span * generator.uniform(-1, 1, span.size),
                              problem.lo, problem.hi))
    return points


def seconds(problem, bench, points, corner):
    """Wall seconds of one ngspice run of the bench on one thread."""
    start = time.perf_counter()
    problem.simulate(bench, points, [corner])
    return time.perf_counter() - start


def split(problem, bench, points, corner):
    """Seconds of loading, of each reset and of each vector's analyses.

    The same batch runs three times: whole, without its analyses, and as
    one vector without analyses, so the differences give each part.
    """
    whole = seconds(problem, bench, points, corner)
    bare = dataclasses.replace(bench, control=lambda vector, corner: [],
                               figures=lambda vector: [])
    resets = seconds(problem, bare, points, corner)
    load = seconds(problem, bare, points[:1], corner)
    count = len(points)
    return {"vector": whole / count, "load": load, "reset": (resets - load) / (count - 1),
            "analysis": (whole - resets) / count}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Seconds per vector and corner of the "
                                     "evaluator's benches.")
    parser.add_argument("block", nargs="?", default="blocks/charge_pump")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--batch", type=int, default=BATCH)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.batch < 2:
        parser.error("the split needs a batch of at least two vectors")
    module = load_problem(args.block)
    problem = module.problem(folder=ROOT / "build" / "bench_evaluate")
    problem.evaluator.jobs = 1
    points = batch(problem, args.batch, args.seed)
    print(f"{'bench':<14}{'s/vector':>10}{'load s':>9}{'reset s':>9}{'analysis s':>12}"
          f"   batch of {args.batch} at {args.corner}, one thread")
    for bench in (problem.rules_bench(), problem.pulse_bench()):
        try:
            parts = split(problem, bench, points, args.corner)
        except evaluate.EvaluationError as error:
            print(f"bench_evaluate: {error}", file=sys.stderr)
            return 1
        print(f"{bench.name:<14}{parts['vector']:>10.3f}{parts['load']:>9.3f}"
              f"{parts['reset']:>9.3f}{parts['analysis']:>12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
