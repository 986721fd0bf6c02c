#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist.py      Write the charge pump subcircuits from sizing.toml
# ----------------------------------------------------------------------------

import argparse
import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lompar.sizing import SizingError, load  # noqa: E402

HERE = Path(__file__).resolve().parent
GROUPS = ("source", "cascode", "switch")
BIAS = ("rn", "rp")
DRIVER = ("delay_n", "delay_p", "gate_n", "gate_p", "out_n", "out_p")
OTA = ("reference_n", "reference_p", "reference_cascode", "cascode_gate_n",
       "cascode_gate_p", "bottom_gate_p", "bottom_gate_n", "crossover_p", "crossover_n",
       "replica_p", "replica_ab_p", "replica_ab_n", "replica_n", "tail_p", "pair_p",
       "steer_p", "tail_n", "pair_n", "steer_n", "top", "top_cascode", "copy_n", "copy_p", "bottom_cascode",
       "bottom", "ab_n", "ab_p", "out_p", "out_n", "miller_lower", "miller_upper", "hold")
REQUIRED = {"dn_stage": GROUPS, "up_stage": GROUPS, "bias": BIAS, "driver": DRIVER,
            "ota": OTA}
COUNTED = ("source",)
UNITS = 5               # source units of a stage, against one of the reference

# The switch gates are crossed on the UP side, because a pfet conducts with
# its gate low: UPB closes the OUT path and UP the DUM path.
STAGES = {
    "dn_stage": {
        "cell":  "cp_dn_stage",
        "ports": "NBIAS NCAS DN DNB OUT DUM VSS",
        "bias":  "NBIAS", "cascode": "NCAS", "rail": "VSS", "body": "VSS",
        "out_gate": "DN", "dum_gate": "DNB",
    },
    "up_stage": {
        "cell":  "cp_up_stage",
        "ports": "PBIAS PCAS UP UPB OUT DUM VDD",
        "bias":  "PBIAS", "cascode": "PCAS", "rail": "VDD", "body": "VDD",
        "out_gate": "UPB", "dum_gate": "UP",
    },
}


class Symbol(str):
    """A size written as a .param name, for the evaluator's decks."""


def size(value):
    """A size in um, or the braced name of the parameter that carries it."""
    if isinstance(value, Symbol):
        return f"{{{value}}}"
    return f"{value:g}"


def device(name, drain, gate, source, body, group, share=1):
    """One kit transistor, or the share-th part of a group's fingers."""
    if group["fingers"] % share:
        raise SizingError(f"{name}: {group['fingers']} fingers of {group['device']} "
                          f"do not split into {share} equal parts")
    model = f"sky130_fd_pr__{group['device']}"
    count = group["fingers"] // share
    return (f"X{name} {drain} {gate} {source} {body} {model} "
            f"W={size(group['w'])} L={size(group['l'])} m={count} mult={count}")


def capacitor(name, top, bottom, group):
    return (f"X{name} {bottom} {top} sky130_fd_pr__{group['device']} "
            f"W={size(group['w'])} L={size(group['l'])}")


def resistor(name, first, second, group):
    return (f"X{name} {first} {second} VSS sky130_fd_pr__{group['device']} "
            f"L={size(group['l'])}")


def stage(name, groups):
    nets = STAGES[name]
    rail, body, bias = nets["rail"], nets["body"], nets["bias"]
    lines = [f".subckt {nets['cell']} {nets['ports']}"]

    lines.append("* source units")
    for unit in range(1, groups["source"].get("units", 1) + 1):
        lines.append(device(f"MS{unit}", "X", bias, rail, body, groups["source"]))

    lines.append("* static cascode")
    lines.append(device("MC", "Y", nets["cascode"], "X", body, groups["cascode"]))

    lines.append("* steering switches at the cascode drain")
    lines.append(device("MW1", "OUT", nets["out_gate"], "Y", body, groups["switch"]))
    lines.append(device("MW2", "DUM", nets["dum_gate"], "Y", body, groups["switch"]))

    lines.append(f".ends {nets['cell']}")
    return lines


# ============================================================================
# Bias network
# ============================================================================

def bias(sizes):
    """Reference, feed of the PMOS diode, the diode and the PCAS branch.

    IREF enters at the NMOS cascode gate and drops across rn to NBIAS, so
    each NMOS source sits one rn drop above its saturation limit. The PCAS
    branch does the same for PMOS from a replica of the UP cascode. Every
    reference device is one unit, or a fifth of a stage group, of the
    stage it biases, so mirror partners share size and drain voltage.
    """
    dn, up = sizes["dn_stage"], sizes["up_stage"]
    for name, groups in (("dn_stage", dn), ("up_stage", up)):
        if groups["source"].get("units", 1) != UNITS:
            raise SizingError(f"[{name}.source] must have {UNITS} units to mirror 1:{UNITS}")
    lines = [".subckt cp_bias IREF NBIAS PBIAS PCAS VDD VSS"]

    lines.append("* NMOS reference, 10 uA")
    lines.append(resistor("RN", "IREF", "NBIAS", sizes["bias"]["rn"]))
    lines.append(device("MRC", "NBIAS", "IREF", "XR", "VSS", dn["cascode"], share=UNITS))
    lines.append(device("MRS", "XR", "NBIAS", "VSS", "VSS", dn["source"]))

    lines.append("* NMOS feed of the PMOS diode, 1:5")
    for unit in range(1, UNITS + 1):
        lines.append(device(f"MFS{unit}", "XF", "NBIAS", "VSS", "VSS", dn["source"]))
    lines.append(device("MFC", "PBIAS", "IREF", "XF", "VSS", dn["cascode"]))

    lines.append("* PMOS diode, five units at 50 uA")
    for unit in range(1, UNITS + 1):
        lines.append(device(f"MPS{unit}", "XP", "PBIAS", "VDD", "VDD", up["source"]))
    lines.append(device("MPC", "PBIAS", "PCAS", "XP", "VDD", up["cascode"]))

    # The sink has no cascode, because PCAS falls to about 0.15 V at sf,
    # 1.62 V, -40 C, where a cascoded sink would leave the branch starved.
    lines.append("* PMOS cascode gate, 10 uA through a replica of the UP cascode")
    lines.append(device("MGD", "PG", "PG", "VDD", "VDD", up["cascode"], share=UNITS))
    lines.append(resistor("RP", "PG", "PCAS", sizes["bias"]["rp"]))
    lines.append(device("MGS", "PCAS", "NBIAS", "VSS", "VSS", dn["source"]))
    lines.append(".ends cp_bias")
    return lines


# ============================================================================
# Steering driver
# ============================================================================

def inverter(name, in_net, out_net, n, p):
    return [device(f"{name}N", out_net, in_net, "VSS", "VSS", n),
            device(f"{name}P", out_net, in_net, "VDD", "VDD", p)]


def nand(name, first, second, out_net, n, p):
    return [device(f"{name}N1", out_net, first, f"{name}_m", "VSS", n),
            device(f"{name}N2", f"{name}_m", second, "VSS", "VSS", n),
            device(f"{name}P1", out_net, first, "VDD", "VDD", p),
            device(f"{name}P2", out_net, second, "VDD", "VDD", p)]


def nor(name, first, second, out_net, n, p):
    return [device(f"{name}N1", out_net, first, "VSS", "VSS", n),
            device(f"{name}N2", out_net, second, "VSS", "VSS", n),
            device(f"{name}P1", out_net, first, f"{name}_m", "VDD", p),
            device(f"{name}P2", f"{name}_m", second, "VDD", "VDD", p)]


def driver(sizes):
    """Make-before-break gate pairs of both stages from UP and DN alone.

    Each input runs down a chain of delay inverters. The OUT path conducts
    while either of two taps one inverter apart on each side of a middle tap
    is active, and the DUM path opens while the middle tap is, so both paths
    conduct for one inverter delay at each edge. Both gates of a pair pass
    the same kind of gate and an output inverter, the DUM gate's with its
    inputs tied, so the two paths match in delay. Both pulses come out one
    inverter delay wider than the input.
    """
    group = sizes["driver"]
    delay = (group["delay_n"], group["delay_p"])
    logic = (group["gate_n"], group["gate_p"])
    out = (group["out_n"], group["out_p"])
    lines = [".subckt cp_driver UP DN UPS UPBS DNS DNBS VDD VSS"]

    lines.append("* DN taps a1 to a4, even ones in phase with DN")
    previous = "DN"
    for tap in range(1, 5):
        lines += inverter(f"MDA{tap}", previous, f"a{tap}", *delay)
        previous = f"a{tap}"
    lines.append("* DN gates: OUT closed over a2 or a4, DUM open while a3 is low")
    lines += nor("MDO", "a2", "a4", "dn_out_b", *logic)
    lines += inverter("MDOI", "dn_out_b", "DNS", *out)
    lines += nor("MDD", "a3", "a3", "dn_dum_b", *logic)
    lines += inverter("MDDI", "dn_dum_b", "DNBS", *out)

    lines.append("* UP taps b1 to b3, b2 in phase with UP")
    previous = "UP"
    for tap in range(1, 4):
        lines += inverter(f"MUB{tap}", previous, f"b{tap}", *delay)
        previous = f"b{tap}"
    lines.append("* UP gates, active low: OUT closed while b1 or b3 is low, DUM open while b2 is high")
    lines += nand("MUO", "b1", "b3", "up_out_b", *logic)
    lines += inverter("MUOI", "up_out_b", "UPBS", *out)
    lines += nand("MUD", "b2", "b2", "up_dum_b", *logic)
    lines += inverter("MUDI", "up_dum_b", "UPS", *out)
    lines.append(".ends cp_driver")
    return lines


# ============================================================================
# OTA
# ============================================================================

def ota(sizes):
    """Unity-gain buffer that holds DUM at OUT over the whole window.

    Complementary input pairs each have one steering device gated at VM,
    about 0.7 V, which takes the pair's tail to the opposite rail once the
    input leaves that pair's range. Only the working pair then feeds the
    folding nodes, and the idle pair adds nothing to the offset. A folded
    cascode sums the pairs into a Monticelli class AB output, and every
    current is mirrored from NBIAS.
    """
    group = sizes["ota"]
    lines = [".subckt cp_ota INP INN OUT NBIAS VDD VSS"]

    lines.append("* PMOS reference and cascode gates")
    lines.append(device("MB1", "VBP", "NBIAS", "VSS", "VSS", group["reference_n"]))
    lines.append(device("MB2", "XB", "VBP", "VDD", "VDD", group["reference_p"]))
    lines.append(device("MB3", "VBP", "VCP", "XB", "VDD", group["reference_cascode"]))
    lines.append(device("MB4", "VCP", "NBIAS", "VSS", "VSS", group["cascode_gate_n"]))
    lines.append(device("MB5", "VCP", "VCP", "VDD", "VDD", group["cascode_gate_p"]))
    lines.append(device("MB6", "VCN", "VBP", "VDD", "VDD", group["bottom_gate_p"]))
    lines.append(device("MB7", "VCN", "VCN", "VSS", "VSS", group["bottom_gate_n"]))

    lines.append("* crossover level of both input pairs")
    lines.append(device("MB8", "VM", "VBP", "VDD", "VDD", group["crossover_p"]))
    lines.append(device("MB9", "VM", "VM", "VSS", "VSS", group["crossover_n"]))

    # Each replica runs at the current density of the device it copies, so
    # the translinear loops hold the quiescent current over temperature.
    lines.append("* class AB references")
    lines.append(device("MR1", "RP", "RP", "VDD", "VDD", group["replica_p"]))
    lines.append(device("MR2", "VABP", "VABP", "RP", "RP", group["replica_ab_p"]))
    lines.append(device("MR3", "VABP", "NBIAS", "VSS", "VSS", group["reference_n"]))
    lines.append(device("MR4", "VABN", "RP", "VDD", "VDD", group["replica_p"]))
    lines.append(device("MR5", "VABN", "VABN", "RN", "VSS", group["replica_ab_n"]))
    lines.append(device("MR6", "RN", "RN", "VSS", "VSS", group["replica_n"]))

    # Above VM the PMOS tail leaves through MIP3 to VSS, and below it the
    # NMOS tail is fed through MIN3 from VDD. The folding currents then
    # move with the input level, by half a tail in each branch.
    lines.append("* PMOS pair, active below VM, idle tail to VSS")
    lines.append(device("MTP", "TP", "VBP", "VDD", "VDD", group["tail_p"]))
    lines.append(device("MIP1", "B1", "INN", "TP", "TP", group["pair_p"]))
    lines.append(device("MIP2", "B2", "INP", "TP", "TP", group["pair_p"]))
    lines.append(device("MIP3", "VSS", "VM", "TP", "TP", group["steer_p"]))

    lines.append("* NMOS pair, active above VM, idle tail from VDD")
    lines.append(device("MTN", "TN", "NBIAS", "VSS", "VSS", group["tail_n"]))
    lines.append(device("MIN1", "A1", "INN", "TN", "VSS", group["pair_n"]))
    lines.append(device("MIN2", "A2", "INP", "TN", "VSS", group["pair_n"]))
    lines.append(device("MIN3", "VDD", "VM", "TN", "VSS", group["steer_n"]))

    lines.append("* summing circuit, top sources and cascodes")
    lines.append(device("MS1", "A1", "VBP", "VDD", "VDD", group["top"]))
    lines.append(device("MS2", "A2", "VBP", "VDD", "VDD", group["top"]))
    lines.append(device("MS3", "C1", "VCP", "A1", "VDD", group["top_cascode"]))
    lines.append(device("MS4", "GP", "VCP", "A2", "VDD", group["top_cascode"]))

    # The mirror branch carries a copy of the class AB pair, so both top
    # cascodes see nearly the same drain voltage and no offset is built in.
    lines.append("* copy of the class AB pair in the mirror branch")
    lines.append(device("MS9", "C1", "VABN", "D1", "VSS", group["copy_n"]))
    lines.append(device("MS10", "D1", "VABP", "C1", "C1", group["copy_p"]))

    lines.append("* bottom cascoded mirror")
    lines.append(device("MS5", "D1", "VCN", "B1", "VSS", group["bottom_cascode"]))
    lines.append(device("MS6", "GN", "VCN", "B2", "VSS", group["bottom_cascode"]))
    lines.append(device("MS7", "B1", "D1", "VSS", "VSS", group["bottom"]))
    lines.append(device("MS8", "B2", "D1", "VSS", "VSS", group["bottom"]))

    lines.append("* class AB control pair and output devices")
    lines.append(device("MA1", "GP", "VABN", "GN", "VSS", group["ab_n"]))
    lines.append(device("MA2", "GN", "VABP", "GP", "GP", group["ab_p"]))
    lines.append(device("MO1", "OUT", "GP", "VDD", "VDD", group["out_p"]))
    lines.append(device("MO2", "OUT", "GN", "VSS", "VSS", group["out_n"]))

    # The capacitors are stacked, so OUT is the met4 plate that both share,
    # the top plate of CC1 and the bottom plate of CC2.
    lines.append("* Miller capacitors, stacked on one footprint")
    lines.append(capacitor("CC1", "OUT", "GP", group["miller_lower"]))
    lines.append(capacitor("CC2", "GN", "OUT", group["miller_upper"]))

    # The hold capacitance is one PMOS gate over an n-well tied to VSS, under
    # the capacitors. OUT stays above 0.45 V, so the gate is in accumulation
    # and nearly linear.
    lines.append("* hold capacitance on OUT")
    lines.append(device("MD", "VSS", "OUT", "VSS", "VSS", group["hold"]))
    lines.append(".ends cp_ota")
    return lines


# ============================================================================
# Block
# ============================================================================

def top():
    """The charge pump. IREF is the NMOS cascode gate net, NCAS of the DN stage."""
    return [
        ".subckt charge_pump VDD VSS IREF UP DN OUT",
        "Xbias IREF NBIAS PBIAS PCAS VDD VSS cp_bias",
        "Xdriver UP DN UPS UPBS DNS DNBS VDD VSS cp_driver",
        "Xdn NBIAS IREF DNS DNBS OUT DUM VSS cp_dn_stage",
        "Xup PBIAS PCAS UPS UPBS OUT DUM VDD cp_up_stage",
        "Xota OUT DUM DUM NBIAS VDD VSS cp_ota",
        ".ends charge_pump",
    ]


def read(sizing_path):
    """The sizing file, with every group of every part and no other."""
    sizes = load(sizing_path, REQUIRED, COUNTED)
    for name, groups in REQUIRED.items():
        extra = sorted(set(sizes[name]) - set(groups))
        if extra:
            raise SizingError(f"{sizing_path}: [{name}.{extra[0]}] is not a group of "
                              f"[{name}], which holds {', '.join(groups)}")
    return sizes


def subcircuits(sizes):
    lines = []
    for name in STAGES:
        lines += stage(name, sizes[name]) + [""]
    lines += bias(sizes) + [""]
    lines += driver(sizes) + [""]
    lines += ota(sizes) + [""]
    lines += top() + [""]
    return lines


def parametric(sizes, names):
    """The subcircuits with some sizes written as .param names.

    names maps (part, group, key) to the name of the parameter that carries
    that size, so one parameter can set several groups.
    """
    symbolic = copy.deepcopy(sizes)
    for (part, group, key), name in names.items():
        if key not in symbolic.get(part, {}).get(group, {}):
            raise SizingError(f"parameter {name}: [{part}.{group}] has no size {key}")
        symbolic[part][group][key] = Symbol(name)
    return subcircuits(symbolic)


def write(sizing_path, out_path):
    sizes = read(sizing_path)
    text = [
        "* charge_pump.spice      Charge pump subcircuits",
        f"* Generated by blocks/charge_pump/netlist.py from {Path(sizing_path).name}.",
        "* Edit the sizing file and run `make netlists`, never this file.",
        "",
    ]
    Path(out_path).write_text("\n".join(text + subcircuits(sizes)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the charge pump subcircuits.")
    parser.add_argument("--sizing", default=HERE / "sizing.toml")
    parser.add_argument("--out", default=HERE / "charge_pump.spice")
    args = parser.parse_args(argv)
    try:
        write(args.sizing, args.out)
    except SizingError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
