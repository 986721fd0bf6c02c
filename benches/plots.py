#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py      Datasheet plots of the charge pump schematic
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402
from benches.pulse import BOTH, DN_ALONE, UP_ALONE  # noqa: E402

RUNS = ROOT / "build" / "plots"
OUT = ROOT / "doc" / "plots"
COMMAND = "make plots"


def rerun(bench, corner, lines):
    """signoff sim's run of a bench on the schematic, with a control block of its own."""
    target = runs.copy(bench, corner, RUNS / f"{bench}_{corner}")
    deck = target / "run.sp"
    deck.write_text(runs.control(deck.read_text(), lines))
    runs.ngspice(target)
    return target


def currents(corner):
    """I_UP and I_DN against the output voltage, 10 mV steps."""
    target = rerun("dc", corner, [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc Vout 0.45 1.35 0.01", "wrdata up.txt i(vout)",
        "let level = v(vdd)[0]", 'set level = "$&level"',
        "alter vup 0", "alter vdn $level",
        "dc Vout 0.45 1.35 0.01", "let sunk = -i(vout)", "wrdata dn.txt sunk"])
    volts, up = single(target / "up.txt")
    _, dn = single(target / "dn.txt")
    return volts, up * 1e6, dn * 1e6


def single(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2:
        raise RuntimeError(f"{path} holds no table of two columns")
    return data[:, 0], data[:, 1]


def pulses(corner):
    """Current into OUT over the lone UP, lone DN and simultaneous pulses."""
    target = rerun("pulse_short", corner, [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=gear",
        f"tran 5p {(BOTH + 12e-9) * 1e9:.0f}n", "let into = i(vout)", "wrdata out.txt into"])
    time, current = single(target / "out.txt")
    return time, current * 1e6


def plot_currents(name, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, (volts, up, dn) in curves.items():
        axis.plot(volts, up, label=f"I_UP, {corner}")
        axis.plot(volts, dn, "--", label=f"I_DN, {corner}")
    axis.set_xlabel("OUT (V)")
    axis.set_ylabel("pump current (uA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Pump currents over the window, schematic", fontsize=10)
    figure.text(0.99, 0.01, COMMAND, ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=110)
    plt.close(figure)


def plot_pulses(name, time, current, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, (label, start) in zip(axes, (("lone UP", UP_ALONE), ("lone DN", DN_ALONE),
                                           ("UP and DN together", BOTH))):
        window = (time > start - 1e-9) & (time < start + 3e-9)
        axis.plot((time[window] - start) * 1e9, current[window])
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("time from the pulse (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("current into OUT (uA)")
    figure.suptitle(f"Output current of 1 ns pulses, {corner}, schematic", fontsize=10)
    figure.text(0.99, 0.01, COMMAND, ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of the schematic.")
    parser.add_argument("worst", help="corner where mismatch_window is worst")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    plot_currents("currents.png", {corner: currents(corner) for corner in ("tt", args.worst)})
    time, current = pulses("tt")
    plot_pulses("pulses.png", time, current, "tt")
    print(f"wrote {OUT / 'currents.png'} and {OUT / 'pulses.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
