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


def index(volts):
    """Sweep point of an output voltage."""
    position = (volts - LOW) / STEP
    if abs(position - round(position)) > 1e-9 or not LOW <= volts <= HIGH:
        raise ValueError(f"{volts} V is not a point of the sweep")
    return int(round(position))


def deck():
    mid = index(MIDDLE)
    # Sweeps dc1 (UP on alone), dc2 (DN on alone) and dc3 (both off, at the
    # centre alone), each kept under its plot name so the later lines can
    # combine them. The inputs are switched by alter, because a reset
    # parses the deck again.
    control = [
        "set num_threads=1",
        f"dc Vout {LOW:g} {HIGH:g} {STEP:g}",
        "let i_up = i(vout)",
        "let dum_up = v(xcp.dum) - v(out)",
        "let level = v(vdd)[0]",
        'set level = "$&level"',
        "alter vup 0",
        "alter vdn $level",
        f"dc Vout {LOW:g} {HIGH:g} {STEP:g}",
        "let i_dn = -i(vout)",
        "let dum_dn = v(xcp.dum) - v(out)",
        "alter vdn 0",
        f"dc Vout {MIDDLE:g} {MIDDLE:g} {STEP:g}",
        "let iq = -i(vsup)",
        "let dum_off = v(xcp.dum) - v(out)",
        "",
        "* pump currents and their mismatch",
        f"let i_up_ua = 1e6 * dc1.i_up[{mid}]",
        f"let i_dn_ua = 1e6 * dc2.i_dn[{mid}]",
        "let mismatch = 200 * abs(dc1.i_up - dc2.i_dn) / (dc1.i_up + dc2.i_dn)",
        "let mismatch_pct = vecmax(mismatch)",
        f"let mismatch_mid_pct = 200 * (dc1.i_up[{mid}] - dc2.i_dn[{mid}]) "
        f"/ (dc1.i_up[{mid}] + dc2.i_dn[{mid}])",
        "let iq_ua = 1e6 * iq",
        "print i_up_ua i_dn_ua mismatch_pct mismatch_mid_pct iq_ua",
        "",
        "* DUM against OUT with one pump on, at the window edges and centre",
    ]
    for volts in EDGES:
        point = index(volts)
        control += [
            f"let dum_error_mv = 1e3 * abs(dc1.dum_up[{point}])",
            "print dum_error_mv",
            f"let dum_error_mv = 1e3 * abs(dc2.dum_dn[{point}])",
            "print dum_error_mv",
        ]
    control += [
        "* DUM against OUT with both off, signed, for the OTA offset",
        "let ota_offset_mv = 1e3 * dum_off",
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
    return frame.deck("dc", "Charge pump, pump currents, mismatch over the window and supply "
                      "current", body, control)


def write(out_path=DECK):
    Path(out_path).write_text(deck())


if __name__ == "__main__":
    write()
