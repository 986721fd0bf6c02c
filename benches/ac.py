#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ac.py      Write the charge pump supply-rejection and noise bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import frame  # noqa: E402

DECK = ROOT / "benches" / "ac.sp"
FREQUENCY = 1e6         # Hz, where both stretch rows are read


def deck():
    # Hsense turns the current into OUT into a voltage of 1 V per A, so the
    # noise analysis reads the output noise current directly.
    control = [
        "set num_threads=1",
        "op",
        "let i_up = i(vout)",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let psrr_db = 20 * log10(abs(op1.i_up) / abs(i(vout)))",
        "print psrr_db",
        "let level = op1.v(vdd)",
        'set level = "$&level"',
        "alter vdn $level",
        f"noise v(sense) vsup lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "setplot noise1",
        "let noise_pa = 1e12 * onoise_spectrum",
        "print noise_pa",
    ]
    body = [
        "* supply with a 1 V disturbance, and the reference fed apart",
        "Vsup vdd 0 dc {vdd} ac 1",
        "Vrefsup refsup 0 {vdd}",
        "Iref refsup iref 10u",
        "",
        "* UP on for the rejection, then DN on as well for the noise",
        "Vup up 0 {vdd}",
        "Vdn dn 0 0",
        "Vout out 0 0.9",
        "Hsense sense 0 Vout 1",
        "",
        "Xcp vdd 0 iref up dn out charge_pump",
    ]
    return frame.deck("ac", "Charge pump, supply rejection and output noise at 1 MHz", body,
                      control)


def write(out_path=DECK):
    Path(out_path).write_text(deck())


if __name__ == "__main__":
    write()
