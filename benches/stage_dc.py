#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage_dc.py      Write the output stage switch-drop bench from sizing.toml
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.stage_pulse import SIZING, deck  # noqa: E402
from lompar.sizing import SizingError  # noqa: E402

DECK = ROOT / "benches" / "stage_dc.sp"
WINDOW = (0.45, 1.35)   # output window edges, V


def write(sizing_path=SIZING, out_path=DECK):
    edges = " ".join(f"{value:g}" for value in WINDOW)
    body = [
        "* both pumps steered to OUT, outputs and dummies at one window edge",
        ".param vout=0.45",
        "Vout out 0 {vout}",
        "Vdum dum 0 {vout}",
        "Vdn dn 0 {vdd}",
        "Vdnb dnb 0 0",
        "Vupb upb 0 0",
        "Vup up 0 {vdd}",
        "",
        "Xdn nbias ncas dn dnb out dum 0 cp_dn_stage",
        "Xup pbias pcas up upb out dum vdd cp_up_stage",
    ]
    control = [
        f"foreach edge {edges}",
        "  alterparam vout=$edge",
        "  reset",
        "  op",
        "  let dn_switch_drop_mv = 1e3 * (v(xdn.a) - v(xdn.x))",
        "  let up_switch_drop_mv = 1e3 * (v(xup.x) - v(xup.a))",
        "  print dn_switch_drop_mv up_switch_drop_mv",
        "end",
    ]
    title = "Output stages, steering switch drop at the window edges"
    Path(out_path).write_text(deck("stage_dc", title, body, control, sizing_path))


if __name__ == "__main__":
    try:
        write()
    except SizingError as error:
        print(f"stage_dc: {error}", file=sys.stderr)
        sys.exit(1)
