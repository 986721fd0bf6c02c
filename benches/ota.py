#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota.py      Write the OTA loop-gain bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import frame  # noqa: E402

DECK = ROOT / "benches" / "ota.sp"

OUTPUTS = (0.45, 0.9, 1.35)             # V, window edges and centre
STATES = {                              # (upon, dnon): which pump drives OUT
    "up_alone": (1, 0),
    "dn_alone": (0, 1),
    "both_off": (0, 0),
}


def control():
    lines = ["set num_threads=1"]
    for volts in OUTPUTS:
        for upon, dnon in STATES.values():
            lines += [
                f"alterparam vout={volts:g}",
                f"alterparam upon={upon}",
                f"alterparam dnon={dnon}",
                "reset",
                "op",
                "let offset_mv = 1e3 * (v(dum) - v(out))",
                "print offset_mv",
                "ac dec 40 1k 10g",
                "let loop = -v(dum) / v(inn)",
                "let loop_db = db(loop)",
                "let loop_deg = 180 / pi * cph(loop)",
                "meas ac unity when loop_db=0 fall=1",
                "meas ac loop_at_unity find loop_deg at=unity",
                "let phase_margin_deg = 180 + loop_at_unity",
                "print phase_margin_deg",
            ]
    return lines


def body():
    return [
        "Vsup vdd 0 {vdd}",
        "",
        "* the block's bias and stages, steered by DC levels",
        ".param vout=0.9 upon=0 dnon=0",
        "Iref vdd ncas 10u",
        "Xbias ncas nbias pbias pcas vdd 0 cp_bias",
        "Vdn dn 0 {dnon * vdd}",
        "Vdnb dnb 0 {(1 - dnon) * vdd}",
        "Vupb upb 0 {(1 - upon) * vdd}",
        "Vup up 0 {upon * vdd}",
        "Vout out 0 {vout}",
        "Xdn nbias ncas dn dnb out dum 0 cp_dn_stage",
        "Xup pbias pcas up upb out dum vdd cp_up_stage",
        "",
        "* loop opened at INN: closed for DC through L, driven for AC through C",
        "Lbreak dum inn 1e9",
        "Cinject inn inject 1",
        "Vinject inject 0 dc 0 ac 1",
        "Xota out inn dum nbias vdd 0 cp_ota",
    ]


# The follower's DC error and its phase margin at each output and state
FIGURES = ["offset_mv", "phase_margin_deg"] * len(OUTPUTS) * len(STATES)


def deck():
    return frame.deck("ota", "OTA loop gain with the stages on DUM, window edges and centre",
                      body(), control())


def write(out_path=DECK):
    Path(out_path).write_text(deck())


if __name__ == "__main__":
    write()
