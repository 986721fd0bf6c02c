#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage_dc.py      Write the output stage DC bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.stage_pulse import SIZING, deck  # noqa: E402

DECK = ROOT / "benches" / "stage_dc.sp"
MIDDLE = 0.9            # V, window centre
EDGES = (0.45, 1.35)    # V, window edges; DN is tight at the first, UP at the second


def write(out_path=DECK, sizing_path=SIZING):
    body = [
        "* both pumps steered to OUT, outputs and dummies on one swept source",
        f"Vout out 0 {MIDDLE:g}",
        "Vout_dn out out_dn 0",
        "Vout_up out_up out 0",
        "Vdum_dn out dum_dn 0",
        "Vdum_up dum_up out 0",
        "Vdn dn 0 {vdd}",
        "Vdnb dnb 0 0",
        "Vupb upb 0 0",
        "Vup up 0 {vdd}",
        "",
        "Xdn nbias ncas dn dnb out_dn dum_dn 0 cp_dn_stage",
        "Xup pbias pcas up upb out_up dum_up vdd cp_up_stage",
    ]
    low, high = EDGES
    step = MIDDLE - low
    if abs(high - MIDDLE - step) > 1e-12:
        raise ValueError("the window centre must lie halfway between its edges")
    control = [
        f"dc Vout {low:g} {high:g} {step:g}",
        "let dn_current_edge_pct = 100 * (i(vout_dn)[0] / i(vout_dn)[1] - 1)",
        "let up_current_edge_pct = 100 * (i(vout_up)[0] / i(vout_up)[1] - 1)",
        "print dn_current_edge_pct up_current_edge_pct",
        "let dn_current_edge_pct = 100 * (i(vout_dn)[2] / i(vout_dn)[1] - 1)",
        "let up_current_edge_pct = 100 * (i(vout_up)[2] / i(vout_up)[1] - 1)",
        "print dn_current_edge_pct up_current_edge_pct",
        "let dn_switch_drop_mv = 1e3 * (v(out_dn)[0] - v(xdn.y)[0])",
        "let up_switch_drop_mv = 1e3 * (v(xup.y)[2] - v(out_up)[2])",
        "print dn_switch_drop_mv up_switch_drop_mv",
    ]
    title = "Output stages, current at the window edges and switch drop at the tight edge"
    Path(out_path).write_text(deck("stage_dc", title, body, control, sizing_path=sizing_path))


if __name__ == "__main__":
    write()
