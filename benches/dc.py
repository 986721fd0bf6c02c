#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc.py      Write the charge pump DC bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import frame  # noqa: E402
from benches.frame import SUPPLY  # noqa: E402

DECK = ROOT / "benches" / "dc.sp"

# Each sweep point cost about 0.09 s under signoff's settings, and the
# Monte Carlo row runs this deck 840 times, so the window is swept in
# 0.15 V steps. A 50 mV sweep at the 21 corners put the worst mismatch at a
# window edge at every one.
LOW, HIGH, STEP = 0.45, 1.35, 0.15      # V, output window and sweep step
MIDDLE = 0.9
EDGES = (LOW, MIDDLE, HIGH)

# Figures of both the sign-off bench and the optimiser's rules bench
I_UP = "i(vout)"
I_DN = "-i(vout)"
DUM_ERROR = "v(xcp.dum) - v(out)"
SUPPLY_CURRENT = "-i(vsup)"


def mismatch(up, dn):
    """Signed UP/DN mismatch in percent of the mean pump current."""
    return f"200 * ({up} - {dn}) / ({up} + {dn})"


def index(volts, low=LOW, step=STEP, high=HIGH):
    """Sweep point of an output voltage."""
    position = (volts - low) / step
    if abs(position - round(position)) > 1e-9 or not low - 1e-12 <= volts <= high + 1e-12:
        raise ValueError(f"{volts} V is not a point of the sweep")
    return int(round(position))


def deck(low=LOW, high=HIGH):
    """The dc bench over a window, the specification's by default.

    Another window is swept in six equal steps. Where 0.9 V is no point of
    that sweep, the pump currents at 0.9 V come from two sweeps of one point
    after the three of the window.
    """
    if not (0.0 < low <= MIDDLE <= high and low < high):
        raise ValueError(f"window {low} V to {high} V does not hold {MIDDLE} V")
    default = (low, high) == (LOW, HIGH)
    step = STEP if default else (high - low) / 6
    points = [index(volts, low, step, high) for volts in (low, (low + high) / 2, high)]

    # ngspice drops the last point of a sweep whose step does not divide
    # the span exactly in binary, so another window's step is shortened by
    # one part in 1e9, which ends the sweep a few nanovolts short of HIGH.
    sweep = (f"{low:g} {high:g} {step:g}" if default
             else f"{low:.15g} {high:.15g} {step * (1 - 1e-9):.15g}")
    try:
        mid = index(MIDDLE, low, step, high)
        up_mid, dn_mid = f"dc1.i_up[{mid}]", f"dc2.i_dn[{mid}]"
    except ValueError:
        # A sweep of one point leaves a scalar, which ngspice will not index,
        # and the quiet figures of dc3 are named by their plot once dc5 is
        # the current one
        mid = None
        up_mid, dn_mid = "dc4.i_up", "dc5.i_dn"
    quiet = "dc3." if mid is None else ""

    # Sweeps dc1 (UP on alone), dc2 (DN on alone) and dc3 (both off, at the
    # centre alone), each kept under its plot name so the later lines can
    # combine them. The inputs are switched by alter, because a reset
    # parses the deck again.
    control = [
        "set num_threads=1",
        f"dc Vout {sweep}",
        f"let i_up = {I_UP}",
        f"let dum_up = {DUM_ERROR}",
        "let level = v(vdd)[0]",
        'set level = "$&level"',
        "alter vup 0",
        "alter vdn $level",
        f"dc Vout {sweep}",
        f"let i_dn = {I_DN}",
        f"let dum_dn = {DUM_ERROR}",
        "alter vdn 0",
        f"dc Vout {MIDDLE:g} {MIDDLE:g} {STEP:g}",
        f"let iq = {SUPPLY_CURRENT}",
        f"let dum_off = {DUM_ERROR}",
    ]
    if mid is None:
        control += [
            "alter vup $level",
            f"dc Vout {MIDDLE:g} {MIDDLE:g} {STEP:g}",
            f"let i_up = {I_UP}",
            "alter vup 0",
            "alter vdn $level",
            f"dc Vout {MIDDLE:g} {MIDDLE:g} {STEP:g}",
            f"let i_dn = {I_DN}",
            "alter vdn 0",
        ]
    control += [
        "",
        "* pump currents and their mismatch",
        f"let i_up_ua = 1e6 * {up_mid}",
        f"let i_dn_ua = 1e6 * {dn_mid}",
        f"let mismatch = abs({mismatch('dc1.i_up', 'dc2.i_dn')})",
        "let mismatch_pct = vecmax(mismatch)",
        f"let mismatch_mid_pct = {mismatch(up_mid, dn_mid)}",
        f"let iq_ua = 1e6 * {quiet}iq",
        "print i_up_ua i_dn_ua mismatch_pct mismatch_mid_pct iq_ua",
        "",
        "* DUM against OUT with one pump on, at the window edges and centre",
    ]
    for point in points:
        control += [
            f"let dum_error_mv = 1e3 * abs(dc1.dum_up[{point}])",
            "print dum_error_mv",
            f"let dum_error_mv = 1e3 * abs(dc2.dum_dn[{point}])",
            "print dum_error_mv",
        ]
    control += [
        "* DUM against OUT with both off, signed, for the OTA offset",
        f"let ota_offset_mv = 1e3 * {quiet}dum_off",
        "print ota_offset_mv",
    ]
    body = SUPPLY + [
        "",
        "* pump inputs, UP on first, and the output held by the sweep",
        "Vup up 0 {vdd}",
        "Vdn dn 0 0",
        f"Vout out 0 {MIDDLE:g}",
        "",
        "Xcp vdd 0 iref up dn out charge_pump",
    ]
    title = "Charge pump, pump currents, mismatch over the window and supply current"
    if (low, high) != (LOW, HIGH):
        title = f"Charge pump dc bench over the window {low:.6g} V to {high:.6g} V"
    return frame.deck("dc", title, body, control)


# ============================================================================
# Rules bench of the optimiser
# ============================================================================

# One DC sweep of a control voltage visits every point that the rules need,
# UP alone across the window, DN alone across it, then both off at 0.9 V.
# UP alone steers the UP stage to OUT and the DN stage to DUM, and DN alone
# the reverse, so the two states hold every stage device in both steering
# positions, as both on and both off do, with DUM within its tracking
# error of OUT.
POINTS = ("lo", "centre", "hi", "mid")
SWEEP = ([("up", point) for point in POINTS] + [("dn", point) for point in POINTS]
         + [("off", "mid")])
DRIVEN = {"up": ("up", "both"), "dn": ("dn", "both")}     # states in which each pump is on


def index_of(state, point, sweep=SWEEP):
    """Sweep index of a pump state and a point of the window."""
    return sweep.index((state, point))


def while_on(pump, sweep=SWEEP):
    """A B-source factor that is 1 on the sweep points where pump is on."""
    terms = [f"(v(x) > {index - 0.5:g}) * (v(x) < {index + 0.5:g})"
             for index, (state, _) in enumerate(sweep) if state in DRIVEN[pump]]
    return "(" + " + ".join(terms or ["0"]) + ")"


def rules_body(low="v_lo", high="v_hi", sweep=SWEEP):
    levels = {"lo": f"{{{low}}}", "centre": f"{{({low} + {high}) / 2}}", "hi": f"{{{high}}}",
              "mid": f"{MIDDLE:g}"}
    drive = ", ".join(f"{index}, {levels[point]}" for index, (_, point) in enumerate(sweep))
    return SUPPLY + [
        "",
        "* pump inputs and OUT, each a function of the swept control voltage",
        "Vx x 0 0",
        f"Bup up 0 V = {{vdd}} * {while_on('up', sweep)}",
        f"Bdn dn 0 V = {{vdd}} * {while_on('dn', sweep)}",
        f"Bout drive 0 V = pwl(v(x), {drive})",
        "Vout out drive 0",
        "",
        "Xcp vdd 0 iref up dn out charge_pump",
    ]


def rules_names(devices, quiet_devices, quiet_nodes, sweep=SWEEP):
    """Figures of the rules bench with the sweep index of each."""
    pumped = [index for index, (state, _) in enumerate(sweep) if state != "off"]
    quiet = [index for index, (state, _) in enumerate(sweep) if state == "off"]
    names = [("up_current", index) for index in pumped if sweep[index][0] == "up"]
    names += [("dn_current", index) for index in pumped if sweep[index][0] == "dn"]
    names += [("dum", index) for index in pumped]
    names += [(name, index) for index in quiet for name in ("supply", "dum")]
    for chosen, points in ((devices, pumped), (quiet_devices, quiet)):
        names += [(f"{label}_{quantity}", index) for label, (_, quantities) in chosen.items()
                  for quantity in quantities for index in points]
    names += [(f"v_{label}", index) for label in quiet_nodes for index in quiet]
    return names


def rules_control(devices, quiet_devices, quiet_nodes, sweep=SWEEP):
    """The sweep, and every figure printed at its own sweep points.

    devices maps a label to an instance path and the quantities read with
    a pump on, quiet_devices those read with both off, and quiet_nodes the
    node voltages read with both off.
    """
    every = {**devices, **quiet_devices}
    saved = [f"{path}[{quantity}]" for path, quantities in every.values()
             for quantity in quantities]
    lines = ["save all " + " ".join(saved),
             f"dc Vx 0 {len(sweep) - 1} 1",
             f"let up_current = {I_UP}",
             f"let dn_current = {I_DN}",
             f"let dum = {DUM_ERROR}",
             f"let supply = {SUPPLY_CURRENT}"]
    for label, (path, quantities) in every.items():
        lines += [f"let {label}_{quantity} = {path}[{quantity}]" for quantity in quantities]
    lines += [f"let v_{label} = v({node})" for label, node in quiet_nodes.items()]
    return lines + print_lines(rules_figures(devices, quiet_devices, quiet_nodes, sweep))


def rules_figures(devices, quiet_devices, quiet_nodes, sweep=SWEEP):
    return [f"{name}[{index}]" for name, index in rules_names(devices, quiet_devices,
                                                               quiet_nodes, sweep)]


def print_lines(names, width=8):
    return ["print " + " ".join(names[start:start + width])
            for start in range(0, len(names), width)]


def write(out_path=DECK, low=LOW, high=HIGH):
    Path(out_path).write_text(deck(low, high))


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="Write the dc bench deck.")
    parser.add_argument("--window", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        default=(LOW, HIGH), help="output window in V")
    parser.add_argument("--out", default=DECK)
    args = parser.parse_args()
    write(args.out, *args.window)
