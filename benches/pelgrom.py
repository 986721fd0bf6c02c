#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pelgrom.py      Kit mismatch coefficients from transistor pair Monte Carlo
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.frame import deck  # noqa: E402
from lompar import evaluate, pelgrom  # noqa: E402

TABLE = ROOT / "benches" / "pelgrom.toml"
BUILD = ROOT / "build" / "pelgrom"

# Polarity of each device kind
DEVICES = {
    "nfet_01v8":     "n",
    "pfet_01v8":     "p",
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
}

# Width and length of one finger in um, and fingers.  Every width and length
# lies inside a model bin of all four kinds, away from its edges.
SIZES = (
    (0.8,  0.7,  1),
    (4.0,  1.25, 1),
    (10.0, 3.0,  1),
    (6.0,  6.0,  4),
)

PAIRS = 200
SEED = 1301
VDD = 1.8
VDS = 0.9
OVERDRIVE = 0.3
TEMP = 27
SATURATION = 0.1    # V, the sizing rule's margin

# Written above the section of a device kind
NOTES = {
    "nfet_01v8": (
        "The kit multiplies this draw by (0.064/L + 0.992)(0.245/W + 0.965)",
        "(0.056/(W L) + 0.999), so small devices lie above the fit.",
    ),
}

ENVIRONMENT = {"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"}
ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|warning: can't find model|unable to find|"
                    r"could not find|timestep too small|aborted|no such command|"
                    r"undefined parameter|is not a valid", re.I | re.M)
VALUE = re.compile(r"^(@m\.x(\d+)\.m\w+\[(\w+)\]|v\((\w+)\))\s*=\s*(\S+)\s*$", re.M)
QUANTITIES = ("vth", "id", "gm")
NODES = ("g", "d", "s")


class MeasureError(RuntimeError):
    pass


def label(size):
    w, l, fingers = size
    return f"w{w:g}_l{l:g}_m{fingers}"


def seed(device, size):
    return SEED + 10 * list(DEVICES).index(device) + SIZES.index(size)


# ============================================================================
# Deck
# ============================================================================

def write_deck(device, size, pairs=PAIRS, seed_value=None):
    """Every pair of one size as 2 * pairs instances on shared nodes.

    Each instance draws its own AGAUSS, so one operating point holds the
    whole Monte Carlo.  The gate is set after a first operating point to
    the mean threshold plus the overdrive, because the threshold does not
    depend on the gate voltage.
    """
    w, l, fingers = size
    count = 2 * pairs
    model = f"sky130_fd_pr__{device}"
    inner = f"m{model}"
    pmos = DEVICES[device] == "p"
    rail = VDD if pmos else 0.0
    drain = VDD - VDS if pmos else VDS

    corner = evaluate.Corner("tt", "tt", VDD, TEMP)
    body = [
        *evaluate.header(corner, mismatch=True,
                         seed=seed(device, size) if seed_value is None else seed_value),
        "",
        "* shared bias of every instance",
        f"Vs s 0 {rail:g}",
        f"Vd d 0 {drain:g}",
        f"Vg g 0 {VDD / 2:g}",
        "",
        f"* {pairs} pairs, instances 2k-1 and 2k",
        *(f"X{index} d g s s {model} W={w:g} L={l:g} m={fingers} mult={fingers}"
          for index in range(1, count + 1)),
    ]

    control = ["set num_threads=1", "op", "let vt = 0"]
    control += [f"let vt = vt + abs(@m.x{index}.{inner}[vth])" for index in range(1, count + 1)]
    control.append(f"let vt = vt / {count}")
    if pmos:
        control.append(f"let gate = {rail:g} - vt - {OVERDRIVE:g}")
    else:
        control.append(f"let gate = vt + {OVERDRIVE:g}")
    control += ['set gate = "$&gate"', "alter vg $gate", "op",
                "print " + " ".join(f"v({node})" for node in NODES)]
    for index in range(1, count + 1):
        control.append("print " + " ".join(f"@m.x{index}.{inner}[{quantity}]"
                                          for quantity in QUANTITIES))
    return deck("run", f"{device} pair Monte Carlo, {label(size)}", body, control,
                script="pelgrom")


def run_deck(folder, text):
    """Run one deck in a fresh folder with its own start-up file."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(evaluate.SPICEINIT + ["set numdgt=15"]) + "\n")
    environment = dict(ENVIRONMENT, HOME=str(folder), PDK_ROOT=os.environ["PDK_ROOT"])
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, env=environment)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode:
        raise MeasureError(f"ngspice exited with {done.returncode} in {folder}")
    found = ERRORS.search(output)
    if found:
        raise MeasureError(f"ngspice reported '{found.group(0).strip()}' in {folder}/run.log")
    if "Compatibility modes selected: hs a" not in output:
        raise MeasureError(f"ngspice did not read {folder}/.spiceinit")
    return output


# ============================================================================
# Values
# ============================================================================

def parse(text, count):
    """Node voltages and {quantity: [value of instance 1..count]} of a run."""
    nodes, devices = {}, {}
    for match in VALUE.finditer(text):
        name, index, quantity, node, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"{name} = {raw} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {raw} is not finite")
        key = node if node else (int(index), quantity)
        found = nodes if node else devices
        if key in found:
            raise MeasureError(f"{name} is printed twice")
        found[key] = value

    missing = [node for node in NODES if node not in nodes]
    missing += [f"x{index}[{quantity}]" for index in range(1, count + 1)
                for quantity in QUANTITIES if (index, quantity) not in devices]
    if missing:
        raise MeasureError(f"{len(missing)} values are missing, first {', '.join(missing[:3])}")
    extra = [key for key in devices if not 1 <= key[0] <= count or key[1] not in QUANTITIES]
    if extra:
        raise MeasureError(f"unexpected values printed, first x{extra[0][0]}[{extra[0][1]}]")
    return nodes, {quantity: [devices[(index, quantity)] for index in range(1, count + 1)]
                   for quantity in QUANTITIES}


def measure(nodes, values):
    """Sigmas of one device from the pairs, in V and as fractions.

    The pair difference is divided by sqrt(2).  The current-factor part is
    what the threshold does not explain, and may come out negative.
    """
    vth = [abs(value) for value in values["vth"]]
    current = [abs(value) for value in values["id"]]
    gm = [abs(value) for value in values["gm"]]
    count = len(vth)
    if count < 4 or count % 2:
        raise MeasureError(f"{count} instances do not make two or more pairs")
    if len(set(vth)) != count:
        raise MeasureError("two instances have the same threshold, so the draws are not independent")
    if min(current) <= 0:
        raise MeasureError("an instance carries no current")

    vgs = abs(nodes["g"] - nodes["s"])
    vds = abs(nodes["d"] - nodes["s"])
    margin = min(vds - max(vgs - value, 0.0) for value in vth)
    if margin < SATURATION:
        raise MeasureError(f"an instance is {margin:.3f} V from the saturation edge, "
                           f"below {SATURATION} V")

    threshold = [vth[index] - vth[index + 1] for index in range(0, count, 2)]
    relative = [2 * (current[index] - current[index + 1]) / (current[index] + current[index + 1])
                for index in range(0, count, 2)]
    gm_over_id = statistics.mean(g / i for g, i in zip(gm, current))
    sigma_vt = statistics.stdev(threshold) / math.sqrt(2)
    sigma_current = statistics.stdev(relative) / math.sqrt(2)
    if sigma_vt <= 0:
        raise MeasureError("the pair differences have no spread")
    return {
        "vgs": vgs,
        "vth": statistics.mean(vth),
        "gm_over_id": gm_over_id,
        "sigma_vt": sigma_vt,
        "sigma_current": sigma_current,
        "beta_squared": sigma_current ** 2 - (gm_over_id * sigma_vt) ** 2,
    }


def fit(areas, variances):
    """Least-squares A^2 of variance = A^2 / area, each size weighed alike.

    The residuals are taken on variance times area, so that the smallest
    device does not set the fit alone.
    """
    if len(areas) != len(variances) or len(areas) < 2:
        raise MeasureError("a fit needs two or more sizes")
    return statistics.mean(variance * area for variance, area in zip(variances, areas))


def coefficients(rows):
    """A_VT in mV um and A_beta^2 in (% um)^2 of one device kind."""
    areas = [w * l * fingers for (w, l, fingers), _ in rows]
    a_vt = math.sqrt(fit(areas, [(1e3 * row["sigma_vt"]) ** 2 for _, row in rows]))
    beta_squared = fit(areas, [1e4 * row["beta_squared"] for _, row in rows])
    return a_vt, beta_squared


# ============================================================================
# Table
# ============================================================================

def table(results):
    lines = [
        "# " + "-" * 76,
        "# pelgrom.toml      Kit mismatch coefficients of the core transistors",
        "# " + "-" * 76,
        "",
        "# Generated by benches/pelgrom.py (make pelgrom); edit that script, not this file.",
        "",
        "# The sigma of ONE device is A / sqrt(W L fingers), with W and L of one",
        "# finger in um.  The difference of a pair is sqrt(2) times that.  a_vt is in",
        "# mV um and a_beta in % um.  a_beta_squared is the fitted value in (% um)^2,",
        "# and a_beta is zero where that is negative.",
        "#",
        f"# {PAIRS} pairs per size at tt, {TEMP} C, {VDD} V, |VDS| = {VDS} V and |VGS| at",
        f"# the mean threshold plus {OVERDRIVE} V, with the seed of each size in its row.",
        "# Per size, sigma_vt (mV) and sigma_i (% of ID) of one device are measured,",
        "# and fit_vt and fit_i follow from the coefficients at the size's gm_id, the",
        "# mean gm/ID in 1/V.  vgs is in V.",
    ]
    for device, (a_vt, beta_squared, rows) in results.items():
        a_beta = math.sqrt(beta_squared) if beta_squared > 0 else 0.0
        fitted = pelgrom.Coefficients(a_vt, a_beta)
        lines += [
            "",
            "# " + "=" * 76,
            f"# {device}",
            "# " + "=" * 76,
            "",
            *(f"# {note}" for note in NOTES.get(device, ())),
            f"[{device}]",
            f"a_vt           = {a_vt:.4f}",
            f"a_beta         = {a_beta:.4f}",
            f"a_beta_squared = {beta_squared:.4e}",
            f"samples        = {PAIRS}",
            "sizes = [",
        ]
        for (w, l, fingers), row in rows:
            fit_vt = a_vt / math.sqrt(w * l * fingers)
            fit_i = 1e2 * pelgrom.sigma(fitted, row["gm_over_id"], w, l, fingers)
            lines.append(
                f"  {{ w = {w:5.2f}, l = {l:5.2f}, fingers = {fingers}, "
                f"seed = {row['seed']}, vgs = {row['vgs']:.4f}, "
                f"gm_id = {row['gm_over_id']:6.3f}, "
                f"sigma_vt = {1e3 * row['sigma_vt']:7.4f}, fit_vt = {fit_vt:7.4f}, "
                f"sigma_i = {1e2 * row['sigma_current']:7.4f}, fit_i = {fit_i:7.4f} }},")
        lines.append("]")
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

def simulate(device, size, folder, pairs=PAIRS):
    output = run_deck(folder, write_deck(device, size, pairs))
    return parse(output, 2 * pairs)


def check_repeat(device, size, first):
    """A second run of the same deck and seed must give the same values."""
    _, again = simulate(device, size, BUILD / f"{device}_{label(size)}_repeat")
    if again != first:
        raise MeasureError(f"{device} {label(size)} gave other values on a second run "
                           "with the same seed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the kit's Pelgrom coefficients.")
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        raise MeasureError("PDK_ROOT is not set")

    start = time.monotonic()
    results = {}
    print(f"{'device':<15}{'size':<16}{'seed':>6}{'vgs V':>9}{'gm/id':>8}"
          f"{'sigma vt mV':>13}{'sigma i %':>11}{'beta^2 %^2':>13}")
    for device in DEVICES:
        rows = []
        for size in SIZES:
            nodes, values = simulate(device, size, BUILD / f"{device}_{label(size)}")
            if not results and not rows:
                check_repeat(device, size, values)
            row = measure(nodes, values)
            row["seed"] = seed(device, size)
            rows.append((size, row))
            print(f"{device:<15}{label(size):<16}{row['seed']:>6}{row['vgs']:>9.4f}"
                  f"{row['gm_over_id']:>8.3f}{1e3 * row['sigma_vt']:>13.4f}"
                  f"{1e2 * row['sigma_current']:>11.4f}{1e4 * row['beta_squared']:>13.3e}")
        a_vt, beta_squared = coefficients(rows)
        results[device] = (a_vt, beta_squared, rows)

    elapsed = time.monotonic() - start
    args.table.write_text(table(results))
    pelgrom.load(args.table)
    print()
    print(f"{'device':<15}{'A_VT mV um':>12}{'A_beta % um':>13}{'A_beta^2 fit':>14}")
    for device, (a_vt, beta_squared, _) in results.items():
        a_beta = math.sqrt(beta_squared) if beta_squared > 0 else 0.0
        print(f"{device:<15}{a_vt:>12.4f}{a_beta:>13.4f}{beta_squared:>14.4e}")
    print(f"wrote {args.table.relative_to(ROOT) if args.table.is_relative_to(ROOT) else args.table}"
          f" in {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, pelgrom.PelgromError) as error:
        sys.exit(f"pelgrom: {error}")
