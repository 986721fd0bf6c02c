#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage_pulse.py      Write the output stage pulse bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stage_pulse.sp"
SIZING = ROOT / "blocks" / "charge_pump" / "sizing.toml"

REST_AT = 20e-9         # lone pulse, from the DC operating point
TRAIN_AT = 80e-9        # first pulse of the train
PERIOD = 40e-9          # 25 MHz
PULSES = 20
WIDTH = 1e-9
EDGE = 50e-12
OVERLAP = 100e-12       # make-before-break margin of the steering pair
SKEW = 80e-12           # complement one inverter late or early
TAIL = 20e-9            # settling allowed after a lone pulse
IDLE = 5e-9             # window of the idle current before each charge

# Drive cases: (lead, lag) of the OUT gate and of the DUM gate's pulse
# against the nominal pulse [start, start + WIDTH]. In the overlap case the
# OUT path closes OVERLAP / 2 before the DUM path opens and opens OVERLAP / 2
# after it closes again. In the skew cases the OUT gate is exact and the DUM
# gate, the complement, is SKEW late or early, so one edge of each pulse
# breaks before it makes.
CASES = {
    "overlap": ((OVERLAP / 2, OVERLAP / 2), (-OVERLAP / 2, -OVERLAP / 2)),
    "late":    ((0.0, 0.0), (-SKEW, SKEW)),
    "early":   ((0.0, 0.0), (SKEW, -SKEW)),
}


def pulse_times():
    return [REST_AT] + [TRAIN_AT + index * PERIOD for index in range(PULSES)]


def steering(starts, idle, lead, lag):
    """Corner points of one steering gate, idle level 0 or 1.

    The gate leaves its idle level lead before each pulse start and returns
    lag after each pulse end, both measured where the edge begins.
    """
    active = 1 - idle
    points = [(0.0, idle)]
    for start in starts:
        on = start - lead
        off = start + WIDTH + lag
        points += [(on, idle), (on + EDGE, active), (off, active), (off + EDGE, idle)]
    return points


def source(name, node, points):
    body = " ".join(f"{time * 1e9:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"V{name} {node} 0 PWL({body})"


def writer():
    """The block's netlist writer, which lives outside any package."""
    path = ROOT / "blocks" / "charge_pump" / "netlist.py"
    spec = importlib.util.spec_from_file_location("charge_pump_netlist", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_bias(sizing_path=SIZING):
    """A copy of the block's bias network under a name of the bench's own.

    The stages are judged after extraction, and the bias network has no
    layout yet, so the bench carries the schematic of the bias itself.
    """
    module = writer()
    sizes = module.load(sizing_path, module.REQUIRED, module.COUNTED)
    lines = module.bias(sizes)
    return ([lines[0].replace("cp_bias", "bench_bias")] + lines[1:-1]
            + [lines[-1].replace("cp_bias", "bench_bias")])


def reference(suffix=""):
    """The bench's bias network, fed an ideal 10 uA at IREF.

    IREF is the NMOS cascode gate net, so it carries the name ncas.
    """
    return [
        f"Iref{suffix} vdd ncas{suffix} 10u",
        f"Xbias{suffix} ncas{suffix} nbias{suffix} pbias{suffix} pcas{suffix} vdd 0 bench_bias",
    ]


def charge(name, node, sign, start, stop):
    """Charge through source node over [start, stop], its idle current taken off.

    The idle current is the mean over IDLE before the window, not one sample.
    """
    return [
        f"meas tran {name}_idle integ i({node}) from={start - IDLE:.4g} to={start:.4g}",
        f"meas tran {name}_raw integ i({node}) from={start:.4g} to={stop:.4g}",
        f"let {name} = {sign}1e15 * ({name}_raw - {name}_idle * {(stop - start) / IDLE:.6g})",
    ]


def measures(side, sign):
    """Lone-pulse, train and skew charges of one stage."""
    times = pulse_times()
    rest, last = times[0], times[-1]
    rest_window = (rest - 1e-9, rest + WIDTH + TAIL)
    train_window = (last - 1e-9, last - 1e-9 + PERIOD)
    lines = charge(f"q_{side}_rest_fc", f"vout_{side}_overlap", sign, *rest_window)
    lines += charge(f"q_{side}_train_fc", f"vout_{side}_overlap", sign, *train_window)
    lines += charge(f"q_{side}_late_fc", f"vout_{side}_late", sign, *rest_window)
    lines += charge(f"q_{side}_early_fc", f"vout_{side}_early", sign, *rest_window)
    lines += [
        f"let q_{side}_rest_loss_fc = abs(q_{side}_train_fc - q_{side}_rest_fc)",
        f"let q_{side}_skew_fc = q_{side}_late_fc",
        f"print q_{side}_rest_fc q_{side}_train_fc q_{side}_rest_loss_fc q_{side}_skew_fc",
        f"let q_{side}_skew_fc = q_{side}_early_fc",
        f"print q_{side}_skew_fc",
    ]
    return lines


def deck(name, title, body, control, cases=("",), sizing_path=SIZING):
    """A stage bench deck: supply, bias networks, body and control."""
    references = []
    for suffix in cases:
        references += reference(suffix)
    return "\n".join([
        f"* {name}.sp      {title}",
        f"* Generated by benches/{name}.py from the sizing file; edit that script, not this deck.",
        "",
        "* supply",
        "Vsup vdd 0 {vdd}",
        "",
        "* the block's bias network, one copy a drive case",
        *bench_bias(sizing_path),
        *references,
        "",
        *body,
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def case_body(case, times):
    """Both stages of one drive case, with their own outputs and gates."""
    (out_lead, out_lag), (dum_lead, dum_lag) = CASES[case]
    starts = times if case == "overlap" else times[:1]
    suffix = f"_{case}"
    return [
        f"* {case} drive",
        f"Vout_dn{suffix} out_dn{suffix} 0 0.9",
        f"Vdum_dn{suffix} dum_dn{suffix} 0 0.9",
        f"Vout_up{suffix} out_up{suffix} 0 0.9",
        f"Vdum_up{suffix} dum_up{suffix} 0 0.9",
        source(f"dn{suffix}", f"dn{suffix}", steering(starts, 0, out_lead, out_lag)),
        source(f"dnb{suffix}", f"dnb{suffix}", steering(starts, 1, dum_lead, dum_lag)),
        source(f"upb{suffix}", f"upb{suffix}", steering(starts, 1, out_lead, out_lag)),
        source(f"up{suffix}", f"up{suffix}", steering(starts, 0, dum_lead, dum_lag)),
        f"Xdn{suffix} nbias{suffix} ncas{suffix} dn{suffix} dnb{suffix} out_dn{suffix} "
        f"dum_dn{suffix} 0 cp_dn_stage",
        f"Xup{suffix} pbias{suffix} pcas{suffix} up{suffix} upb{suffix} out_up{suffix} "
        f"dum_up{suffix} vdd cp_up_stage",
        "",
    ]


def write(out_path=DECK, sizing_path=SIZING):
    times = pulse_times()
    stop = times[-1] + PERIOD
    body = ["* outputs and dummies held at mid-window, one bias and pair of stages a case"]
    for case in CASES:
        body += case_body(case, times)
    # Gear integration, because the trapezoidal rule left a spurious current
    # of tens of nA on the sources that hold OUT after each train pulse, which
    # moved a train charge by up to 2 fC against the lone pulse.
    control = [
        "option method=gear",
        f"tran 100p {stop * 1e9:.0f}n",
        *measures("dn", "-"),
        *measures("up", ""),
    ]
    title = "Output stages, charge of a lone 1 ns pulse, a 25 MHz train and skewed drive"
    Path(out_path).write_text(deck("stage_pulse", title, body, control,
                                   cases=[f"_{case}" for case in CASES], sizing_path=sizing_path))


if __name__ == "__main__":
    write()
