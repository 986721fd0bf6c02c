#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse.py      Write the charge pump pulse benches
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import frame, stage_pulse  # noqa: E402
from benches.frame import SUPPLY  # noqa: E402

DECKS = {"pulse": ROOT / "benches" / "pulse.sp", "pulse_short": ROOT / "benches" / "pulse_short.sp"}

WIDTH = 1e-9
EDGE = 50e-12
PERIOD = 40e-9          # 25 MHz
PULSES = 20
TAIL = 20e-9            # settling allowed after a pulse
STEP = 100e-12

UP_ALONE = 20e-9        # lone pulses and the simultaneous one, from rest
DN_ALONE = 60e-9
BOTH = 100e-9
UP_TRAIN = 140e-9       # first pulse of each train
DN_TRAIN = UP_TRAIN + PULSES * PERIOD
OUTPUTS = (0.45, 1.35)  # simultaneous pulses at the window edges, after 0.9 V
BIAS_NODES = ("xcp.nbias", "iref", "xcp.pbias", "xcp.pcas")


def train(start):
    return [start + index * PERIOD for index in range(PULSES)]


def pwl(name, node, starts):
    """One input of the block, high for WIDTH from each start, 50 ps edges."""
    points = ["0 0"]
    for start in starts:
        points += [f"{(start - EDGE / 2) * 1e9:.3f}n 0", f"{(start + EDGE / 2) * 1e9:.3f}n {{vdd}}",
                   f"{(start + WIDTH - EDGE / 2) * 1e9:.3f}n {{vdd}}",
                   f"{(start + WIDTH + EDGE / 2) * 1e9:.3f}n 0"]
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def charge(name, sign, start, stop):
    """Charge into OUT over [start, stop], its idle current taken off."""
    return stage_pulse.charge(name, "vout", sign, start, stop)


def window(start):
    return start - 1e-9, start + WIDTH + TAIL


def crossing(name, node, level, rise, after):
    direction = "rise" if rise else "fall"
    return f"meas tran {name} when v({node})=${level} {direction}=1 td={after:.6g}"


def driver(start):
    """Full-on overlap at both edges of each pair and the change of width.

    A switch is taken as fully on while its gate is within a tenth of the
    supply of its on level, 0.9 VDD for the nfet DN switches and 0.1 VDD for
    the pfet UP switches. The effective width of a pulse is the mean of the
    two gates' widths at half the supply, as the two paths share the
    current during each overlap.
    """
    after = start - 1e-9
    lines = [
        crossing("dn_on", "xcp.dns", "high", True, after),
        crossing("dn_off", "xcp.dns", "high", False, after),
        crossing("dnb_off", "xcp.dnbs", "high", False, after),
        crossing("dnb_on", "xcp.dnbs", "high", True, after),
        crossing("upb_on", "xcp.upbs", "low", False, after),
        crossing("upb_off", "xcp.upbs", "low", True, after),
        crossing("up_off", "xcp.ups", "low", True, after),
        crossing("up_on", "xcp.ups", "low", False, after),
        "let dn_overlap_ps = 1e12 * (dnb_off - dn_on)",
        "print dn_overlap_ps",
        "let dn_overlap_ps = 1e12 * (dn_off - dnb_on)",
        "print dn_overlap_ps",
        "let up_overlap_ps = 1e12 * (up_off - upb_on)",
        "print up_overlap_ps",
        "let up_overlap_ps = 1e12 * (upb_off - up_on)",
        "print up_overlap_ps",
        crossing("dn_rise", "xcp.dns", "half", True, after),
        crossing("dn_fall", "xcp.dns", "half", False, after),
        crossing("dnb_fall", "xcp.dnbs", "half", False, after),
        crossing("dnb_rise", "xcp.dnbs", "half", True, after),
        crossing("upb_fall", "xcp.upbs", "half", False, after),
        crossing("upb_rise", "xcp.upbs", "half", True, after),
        crossing("up_rise", "xcp.ups", "half", True, after),
        crossing("up_fall", "xcp.ups", "half", False, after),
        f"let dn_width_change_ps = 1e12 * ((dn_fall - dn_rise + dnb_rise - dnb_fall) / 2 - {WIDTH:g})",
        f"let up_width_change_ps = 1e12 * ((upb_rise - upb_fall + up_fall - up_rise) / 2 - {WIDTH:g})",
        "print dn_width_change_ps up_width_change_ps",
    ]
    return lines


def control(full=True):
    stop = (DN_TRAIN + PULSES * PERIOD) if full else BOTH + PERIOD
    # Gear integration, because the trapezoidal rule leaves a spurious
    # current of tens of nA on the source that holds OUT after a pulse. The
    # operating point gives the levels of the gate crossings and the DC
    # value of each bias node.
    control = ["set num_threads=1", "option method=gear", "op",
               "let half = v(vdd) / 2", 'set half = "$&half"',
               "let high = 0.9 * v(vdd)", 'set high = "$&high"',
               "let low = 0.1 * v(vdd)", 'set low = "$&low"']
    control += [f"let dc_{index} = v({node})" for index, node in enumerate(BIAS_NODES)]
    control += [f"tran {STEP:g} {stop * 1e9:.0f}n"]
    control += charge("q_up_fc", "", *window(UP_ALONE))
    control += charge("q_dn_fc", "-", *window(DN_ALONE))
    control += charge("q_net_signed", "", *window(BOTH))
    control += ["let q_net_fc = abs(q_net_signed)",
                "print q_up_fc q_dn_fc q_net_fc q_net_signed"]
    control += driver(BOTH)
    if full:
        control += charge("q_up_train_fc", "", train(UP_TRAIN)[-1] - 1e-9,
                          train(UP_TRAIN)[-1] - 1e-9 + PERIOD)
        control += charge("q_dn_train_fc", "-", train(DN_TRAIN)[-1] - 1e-9,
                          train(DN_TRAIN)[-1] - 1e-9 + PERIOD)
        control += ["print q_up_train_fc q_dn_train_fc"]
        # Each bias node at the end of each train, against its DC value
        for label, last in (("up", train(UP_TRAIN)[-1]), ("dn", train(DN_TRAIN)[-1])):
            at = last + PERIOD - 2e-9
            for index, node in enumerate(BIAS_NODES):
                control += [f"meas tran after_{label}_{index} find v({node}) at={at:.6g}",
                            f"let bias_shift_mv = 1e3 * abs(after_{label}_{index} - op1.dc_{index})",
                            "print bias_shift_mv"]
        for volts in OUTPUTS:
            control += [f"alter vout {volts:g}",
                        f"tran {STEP:g} {(BOTH + PERIOD) * 1e9:.0f}n",
                        *charge("q_net_signed", "", *window(BOTH)),
                        "let q_net_fc = abs(q_net_signed)",
                        "print q_net_fc"]
    return control


def body(full=True):
    ups = [UP_ALONE, BOTH] + (train(UP_TRAIN) if full else [])
    dns = [DN_ALONE, BOTH] + (train(DN_TRAIN) if full else [])
    return SUPPLY + [
        "",
        "* UP and DN from the PFD, 50 ps edges, the output held",
        pwl("up", "up", ups),
        pwl("dn", "dn", dns),
        "Vout out 0 0.9",
        "",
        "Xcp vdd 0 iref up dn out charge_pump",
    ]


# Figures of the short bench, each printed once except the overlaps, which
# are printed at both edges of a pulse
SHORT_FIGURES = ["q_up_fc", "q_dn_fc", "q_net_fc", "q_net_signed",
                 "dn_overlap_ps", "dn_overlap_ps", "up_overlap_ps", "up_overlap_ps",
                 "dn_width_change_ps", "up_width_change_ps"]


def deck(full=True):
    name = "pulse" if full else "pulse_short"
    title = ("Charge pump, lone, simultaneous and train pulses driven by UP and DN" if full
             else "Charge pump, lone and simultaneous pulses at 0.9 V, the optimiser's bench")
    return frame.deck(name, title, body(full), control(full), script="pulse")


def write(folder=None):
    for name, path in DECKS.items():
        target = Path(folder) / path.name if folder else path
        target.write_text(deck(full=name == "pulse"))


if __name__ == "__main__":
    write()
