# ----------------------------------------------------------------------------
# problem.py      Charge pump sizing problem for lompar
# ----------------------------------------------------------------------------

import copy
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import netlist  # noqa: E402
from benches import dc, ota, pulse  # noqa: E402
from layout import area  # noqa: E402
from lompar import evaluate, pelgrom  # noqa: E402
from lompar.sizing import DEVICES as TRANSISTORS  # noqa: E402
from lompar.problem import (EvaluationError, Evaluation, Objective, Parameter,  # noqa: E402
                            Problem, Rule, row_name, saturation_pieces)

LIMITS = ROOT / "signoff" / "charge_pump.limits.toml"
SIZING = HERE / "sizing.toml"
MISMATCH_TABLE = ROOT / "benches" / "pelgrom.toml"
RUNS = ROOT / "build" / "evaluate"

# ============================================================================
# Limits of the sizing rules
# ============================================================================

DUM_ERROR_MAX = 3.0         # mV
WINDOW_MISMATCH_MAX = 3.0   # %, UP/DN mismatch over the window
EQUAL_DRAIN_MAX = 0.05      # V
MISMATCH_MAX = 6.0          # %, 1.26 x 3 sigma plus the systematic part
OFFSET_MAX = 6.0            # mV, 1.26 x 3 sigma
SIGMA_FACTOR = 1.26         # 99th percentile of a 3 sigma from 40 samples
SUPPLY_MAX = 200.0          # uA
PUMP_MIN, PUMP_MAX = 45.0, 55.0     # uA
AREA_MAX = 5000.0           # um2
PHASE_MARGIN_MIN = 60.0     # deg
CHARGE_MIN, CHARGE_MAX = 45.0, 55.0 # fC
NET_CHARGE_MAX = 10.0       # fC
OVERLAP_MIN, OVERLAP_MAX = 10.0, 150.0      # ps

# ============================================================================
# Parameters
# ============================================================================

# Name, the sizes it sets, box and unit. Mirror partners reuse a stage's
# group in the netlist, so one width sets the stage and its references.
# Widths are of one finger, and finger and unit counts stay as drawn. A
# transistor's box starts at the least size of its own model (LEAST).
LEAST = None
SIZES = [
    ("dn_source_w",  ("dn_stage", "source", "w"),   LEAST, 20.0),
    ("dn_source_l",  ("dn_stage", "source", "l"),   LEAST, 4.0),
    ("dn_cascode_w", ("dn_stage", "cascode", "w"),  LEAST, 20.0),
    ("dn_cascode_l", ("dn_stage", "cascode", "l"),  LEAST, 4.0),
    ("dn_switch_w",  ("dn_stage", "switch", "w"),   LEAST, 10.0),
    ("up_source_w",  ("up_stage", "source", "w"),   LEAST, 20.0),
    ("up_source_l",  ("up_stage", "source", "l"),   LEAST, 4.0),
    ("up_cascode_w", ("up_stage", "cascode", "w"),  LEAST, 20.0),
    ("up_cascode_l", ("up_stage", "cascode", "l"),  LEAST, 4.0),
    ("up_switch_w",  ("up_stage", "switch", "w"),   LEAST, 10.0),
    ("rn_l",         ("bias", "rn", "l"),           5.0,   40.0),
    ("rp_l",         ("bias", "rp", "l"),           5.0,   40.0),
    ("pair_n_w",     ("ota", "pair_n", "w"),        LEAST, 20.0),
    ("pair_p_w",     ("ota", "pair_p", "w"),        LEAST, 20.0),
    ("top_w",        ("ota", "top", "w"),           LEAST, 20.0),
]
WINDOW = [
    ("v_lo", 0.30, 0.90, 0.45),
    ("v_hi", 0.90, 1.50, 1.35),
]

# The least-area problem adds the OTA's sizes that hold most of its gate
# area or set its currents. Lengths of devices that mirror VBP stay as
# drawn, so that no mirror ratio moves with one of them alone. The
# capacitor stack and the hold gate under it stay as drawn, because the
# gate must reach past the capacitors and the phase margin sets both.
AREA_SIZES = SIZES + [
    ("pair_n_l",     ("ota", "pair_n", "l"),        LEAST, 4.0),
    ("pair_p_l",     ("ota", "pair_p", "l"),        LEAST, 4.0),
    ("steer_p_w",    ("ota", "steer_p", "w"),       LEAST, 20.0),
    ("steer_n_w",    ("ota", "steer_n", "w"),       LEAST, 20.0),
    ("tail_p_w",     ("ota", "tail_p", "w"),        LEAST, 20.0),
    ("tail_n_w",     ("ota", "tail_n", "w"),        LEAST, 20.0),
    ("bottom_w",     ("ota", "bottom", "w"),        LEAST, 20.0),
    ("bottom_l",     ("ota", "bottom", "l"),        LEAST, 8.0),
    ("reference_n_w", ("ota", "reference_n", "w"),  LEAST, 20.0),
    ("reference_p_w", ("ota", "reference_p", "w"),  LEAST, 20.0),
    ("reference_cascode_w", ("ota", "reference_cascode", "w"), LEAST, 20.0),
    ("bottom_gate_p_w", ("ota", "bottom_gate_p", "w"), LEAST, 20.0),
    ("crossover_p_w", ("ota", "crossover_p", "w"),  LEAST, 20.0),
    ("top_cascode_w", ("ota", "top_cascode", "w"),  LEAST, 20.0),
    ("out_p_w",      ("ota", "out_p", "w"),         LEAST, 20.0),
    ("out_n_w",      ("ota", "out_n", "w"),         LEAST, 20.0),
]
FIXED_WINDOW = (0.45, 1.35)     # V, the specification's window

# ============================================================================
# Devices read at the operating point
# ============================================================================

SATURATION = ("vds", "vgs", "vth")
CURRENT = ("gm", "id")


@dataclass(frozen=True)
class Device:
    label: str
    path: tuple         # instances from the block down, without the leading xcp
    group: tuple        # (part, group) of its size


# Read in both pump states at every point of the window
STAGE_DEVICES = [
    Device("dn_source",  ("xdn", "xms1"), ("dn_stage", "source")),
    Device("dn_cascode", ("xdn", "xmc"), ("dn_stage", "cascode")),
    Device("up_source",  ("xup", "xms1"), ("up_stage", "source")),
    Device("up_cascode", ("xup", "xmc"), ("up_stage", "cascode")),
]
OTA_DEVICES = [
    Device("ota_tail_n",         ("xota", "xmtn"), ("ota", "tail_n")),
    Device("ota_tail_p",         ("xota", "xmtp"), ("ota", "tail_p")),
    Device("ota_top_1",          ("xota", "xms1"), ("ota", "top")),
    Device("ota_top_2",          ("xota", "xms2"), ("ota", "top")),
    Device("ota_top_cascode_1",  ("xota", "xms3"), ("ota", "top_cascode")),
    Device("ota_top_cascode_2",  ("xota", "xms4"), ("ota", "top_cascode")),
    Device("ota_bottom_cascode_1", ("xota", "xms5"), ("ota", "bottom_cascode")),
    Device("ota_bottom_cascode_2", ("xota", "xms6"), ("ota", "bottom_cascode")),
    Device("ota_bottom_1",       ("xota", "xms7"), ("ota", "bottom")),
    Device("ota_bottom_2",       ("xota", "xms8"), ("ota", "bottom")),
]
# Read once, with both pumps off at 0.9 V. The OTA's bias-only devices are
# here, so that their sizes can fall as far as their saturation allows. MR3
# and MR4 feed the class AB diode stacks and sit 50 mV to 80 mV short of the
# 0.1 V margin at the cold slow corners by design, so they have no row.
BIAS_DEVICES = [
    Device("mrc", ("xbias", "xmrc"), ("dn_stage", "cascode")),
    Device("mrs", ("xbias", "xmrs"), ("dn_stage", "source")),
    Device("mfs", ("xbias", "xmfs1"), ("dn_stage", "source")),
    Device("mfc", ("xbias", "xmfc"), ("dn_stage", "cascode")),
    Device("mps", ("xbias", "xmps1"), ("up_stage", "source")),
    Device("mpc", ("xbias", "xmpc"), ("up_stage", "cascode")),
    Device("mgd", ("xbias", "xmgd"), ("up_stage", "cascode")),
    Device("mgs", ("xbias", "xmgs"), ("dn_stage", "source")),
    Device("ota_reference_n",       ("xota", "xmb1"), ("ota", "reference_n")),
    Device("ota_reference_p",       ("xota", "xmb2"), ("ota", "reference_p")),
    Device("ota_reference_cascode", ("xota", "xmb3"), ("ota", "reference_cascode")),
    Device("ota_cascode_gate_n",    ("xota", "xmb4"), ("ota", "cascode_gate_n")),
    Device("ota_bottom_gate_p",     ("xota", "xmb6"), ("ota", "bottom_gate_p")),
    Device("ota_crossover_p",       ("xota", "xmb8"), ("ota", "crossover_p")),
]
# The four groups whose mismatch reaches I_UP / I_DN. MRS sets both
# currents alike and cancels, and the cascodes are degenerated by their
# sources and left out.
MISMATCH_DEVICES = {
    "dn_source": Device("pump_dn_source", ("xdn", "xms1"), ("dn_stage", "source")),
    "mfs":       Device("pump_mfs", ("xbias", "xmfs1"), ("dn_stage", "source")),
    "mps":       Device("pump_mps", ("xbias", "xmps1"), ("up_stage", "source")),
    "up_source": Device("pump_up_source", ("xup", "xms1"), ("up_stage", "source")),
}
# Every device whose current enters the OTA's summing nodes. The idle pair
# carries almost no current, so its terms vanish where the other pair works.
OFFSET_DEVICES = [
    Device(f"offset_{name.lower()}", ("xota", f"x{name.lower()}"), ("ota", group))
    for name, group in (("MIN1", "pair_n"), ("MIN2", "pair_n"), ("MIP1", "pair_p"),
                        ("MIP2", "pair_p"), ("MS1", "top"), ("MS2", "top"),
                        ("MS7", "bottom"), ("MS8", "bottom"))
]
INPUT_DEVICES = ("offset_min1", "offset_mip1")
# Mirror partners whose drains must sit together
EQUAL_DRAINS = {
    "dn_source_mrs": ("xcp.xdn.x", "xcp.xbias.xr"),
    "mfs_mrs":       ("xcp.xbias.xf", "xcp.xbias.xr"),
    "up_source_mps": ("xcp.xup.x", "xcp.xbias.xp"),
}
BIN_GUARD = 0.005          # um either side of a model bin edge
BOUND_INSET = 0.010        # um, a box bound on an interior bin edge moves this far inside

# Newton from the previous sweep point never converges with the OTA in the
# loop, and every point ends in gmin stepping. Giving up after 20 iterations
# rather than ngspice's default saves a third of the rules bench, with the
# figures unchanged in their twelfth digit. 10 iterations were slower,
# because gmin stepping uses the same limit.
RULES_OPTIONS = "itl2=20 noopiter"
POINTS = ("lo", "centre", "hi")
PIECES = 2 * len(POINTS)    # signed mismatch and its negative at each point

# Optimiser settings that differ from the analytic defaults: the designer's
# start and one start moved from it, no baselines, and the plan's end of a
# solve (a step under 1e-3 or a predicted decrease under 1e-4). An ftol of
# 1e-4 judges a row within 1e-3 of its scale, 0.1 mV of a saturation
# margin. The sensitivity check perturbs a row by a hundredth of its scale,
# so that the change stands clear of the solve's tolerance.
SETTINGS = {
    "starts":     2,
    "xtol":       1e-3,
    "decrease":   1e-4,
    "ftol":       1e-4,
    "check_step": 1e-2,
    "baselines":  False,
}
PUMP_STATES = ("up", "dn")
QUIET = dc.index_of("off", "mid")


def instance(device, sizes):
    model = f"sky130_fd_pr__{sizes[device.group[0]][device.group[1]]['device']}"
    return "@m." + ".".join(("xcp",) + device.path + (f"m{model}",))


def steering(device, state):
    """out while the device's own stage steers to OUT, dum while to DUM."""
    stage = device.label.split("_")[0]
    if stage in PUMP_STATES:
        return "out" if stage == state else "dum"
    return state


# ============================================================================
# Problem
# ============================================================================

class ChargePump(Problem):
    """The charge pump's front A: worst mismatch against window width."""

    edge_guard = BOUND_INSET    # an iterate stops this far from an interior bin edge

    def __init__(self, sizing=SIZING, limits=LIMITS, folder=RUNS, executor=None,
                 table=MISMATCH_TABLE, ngspice="ngspice", area_row=True, fixed=(),
                 least_area=False):
        self.sizes = netlist.read(sizing)
        self.least_area = self.single = least_area
        entries = AREA_SIZES if least_area else SIZES
        unknown = sorted(set(fixed) - {name for name, _, _, _ in entries})
        if unknown:
            raise EvaluationError(f"no size is named {unknown[0]!r}")
        self.bin_edges = {group["device"]: evaluate.interior_bins(group["device"])
                          for part in self.sizes.values() for group in part.values()
                          if group["device"] in TRANSISTORS}
        self.active = [self.box(entry) for entry in entries if entry[0] not in fixed]
        self.table = pelgrom.load(table)
        self.corner_list = evaluate.corners(limits)
        parameters = [Parameter(name, lo, hi, "um", log=True) for name, _, lo, hi in self.active]
        if not least_area:
            parameters += [Parameter(name, lo, hi, "V") for name, lo, hi, _ in WINDOW]
        self.names = {target: name for name, target, _, _ in self.active}
        self.evaluator = evaluate.Evaluator(self.cells, [item.name for item in parameters],
                                            Path(folder), executor=executor, ngspice=ngspice)
        objectives = [Objective("mismatch", "min", 1.0, "%"),
                      Objective("window", "max", 0.1, "V", per_corner=False)]
        title = "Charge pump: UP/DN mismatch against output window"
        if least_area:
            objectives = [Objective("area", "min", 100.0, "um2", per_corner=False)]
            title = "Charge pump: least core area"
        names = [item.name for item in self.corner_list]
        self.area_row = area_row
        super().__init__(parameters, objectives, self.dc_rules(names), names,
                         title=title,
                         pieces=PIECES, solution_rules=self.transient_rules(names),
                         start=self.designer(), settings=dict(SETTINGS))
        for name, (part, group, key), _, _ in self.active:
            value = self.sizes[part][group][key]
            if not self.lo[self.index(name)] <= value <= self.hi[self.index(name)]:
                raise EvaluationError(f"the designer's {part}.{group}.{key} = {value} lies "
                                      f"outside the box of {name}")

    def box(self, entry):
        """A size's box, from its model's least size, with no bound on a bin edge."""
        name, (part, group, key), lo, hi = entry
        device = self.sizes[part][group]["device"]
        if device not in TRANSISTORS:
            return entry
        if lo is LEAST:
            least_l, least_w = evaluate.least(device)
            lo = least_l if key == "l" else least_w
        edges = self.edges_of(device, key)
        lo = next((edge + BOUND_INSET for edge in edges if abs(lo - edge) <= BIN_GUARD), lo)
        hi = next((edge - BOUND_INSET for edge in edges if abs(hi - edge) <= BIN_GUARD), hi)
        return name, (part, group, key), round(lo, 6), round(hi, 6)

    def edges_of(self, device, key):
        lengths, widths = self.bin_edges[device]
        return lengths if key == "l" else widths

    def interior_edges(self):
        """Interior bin edges of each size's model strictly inside its box."""
        found = {}
        for name, (part, group, key), lo, hi in self.active:
            device = self.sizes[part][group]["device"]
            if device in TRANSISTORS:
                found[name] = tuple(edge for edge in self.edges_of(device, key) if lo < edge < hi)
        return [found.get(item.name, ()) for item in self.parameters]

    def index(self, name):
        return [item.name for item in self.parameters].index(name)

    def designer(self):
        """The designer's sizing with the specification's window."""
        values = [self.sizes[part][group][key] for _, (part, group, key), _, _ in self.active]
        if not self.least_area:
            values += [default for _, _, _, default in WINDOW]
        return np.array(values, dtype=float)

    def cells(self, names):
        """The block's subcircuits with every size of a parameter as a .param name."""
        return "\n".join(netlist.parametric(self.sizes, self.names)) + "\n"

    def sized(self, point):
        """The sizing dict with the sizes of one point."""
        sizes = copy.deepcopy(self.sizes)
        for (name, (part, group, key), _, _), value in zip(self.active, point):
            sizes[part][group][key] = float(value)
        return sizes

    def reach(self, point, steps):
        """Own-unit change of each parameter for a scaled step up and down."""
        point = np.asarray(point, dtype=float)
        steps = np.broadcast_to(np.asarray(steps, dtype=float), point.shape)
        scaled = self.scale(point)
        return self.unscale(scaled + steps) - point, point - self.unscale(scaled - steps)

    def edges(self, point, step=None):
        """Sizes within one difference step of an interior bin edge, as text."""
        step = self.step if step is None else step
        up, down = self.reach(point, step)
        flagged = []
        for number, ((name, (part, group, key), lo, hi), value) in enumerate(
                zip(self.active, point)):
            device = self.sizes[part][group]["device"]
            if device not in self.bin_edges:
                continue
            edge = evaluate.near_edge(value, self.edges_of(device, key),
                                      max(up[number], down[number]))
            if edge is not None:
                flagged.append(f"{name} = {value:.6g} um, edge of {device} at {edge:g} um")
        return flagged

    def steps(self, point, steps):
        """Difference steps, scaled, turned back where one would cross a bin edge.

        A size passed as a .param expression is binned up to about 2 nm
        above the kit's edge (0.5 um reads as the lower bin until 0.5015 um,
        where a literal 0.5 um reads as the upper), so a size within
        BIN_GUARD of an edge is differenced downwards.
        """
        steps = np.array(steps, dtype=float)
        up, down = self.reach(point, np.abs(steps))
        for number, ((name, (part, group, key), lo, hi), value) in enumerate(
                zip(self.active, point)):
            device = self.sizes[part][group]["device"]
            if device not in self.bin_edges or steps[number] <= 0:
                continue
            crossed = [edge for edge in self.edges_of(device, key)
                       if value - BIN_GUARD <= edge <= value + up[number] + BIN_GUARD]
            if crossed and value - down[number] >= lo:
                steps[number] = -steps[number]
        return steps

    def write_sizing(self, point, path, source):
        """A sizing file of one point, every size on the 5 nm grid."""
        import front_check
        sizes = front_check.on_grid(self.sized(point))
        Path(path).write_text(front_check.sizing_text(sizes, [
            "-" * 76, f"{Path(path).name}      Sizing of {source}", "-" * 76, "",
            f"Generated by lompar from {source}. Every width and length is rounded",
            f"to the {front_check.GRID} um grid."]))

    def vector(self, point):
        return {item.name: float(value) for item, value in zip(self.parameters, point)}

    # ------------------------------------------------------------------------
    # Benches
    # ------------------------------------------------------------------------

    def paths(self, devices, quantities):
        return {device.label: (instance(device, self.sizes), quantities) for device in devices}

    def rules_bench(self, sweep=dc.SWEEP):
        devices = self.paths(STAGE_DEVICES + OTA_DEVICES, SATURATION)
        devices.update(self.paths(OFFSET_DEVICES, CURRENT))
        quiet = self.paths(BIAS_DEVICES, SATURATION)
        quiet.update(self.paths(MISMATCH_DEVICES.values(), CURRENT))
        quiet_nodes = {f"{label}_{index}": node for label, pair in EQUAL_DRAINS.items()
                       for index, node in enumerate(pair)}
        edges = ([f"{value:g}" for value in FIXED_WINDOW] if self.least_area
                 else ["v_lo", "v_hi"])
        return evaluate.Bench(
            "rules", "Charge pump sizing rules across the window",
            dc.rules_body(*edges, sweep=sweep),
            lambda vector, corner: dc.rules_control(devices, quiet, quiet_nodes, sweep),
            lambda vector: dc.rules_figures(devices, quiet, quiet_nodes, sweep),
            options=f"{evaluate.OPTIONS} {RULES_OPTIONS}".strip())

    def pulse_bench(self):
        return evaluate.Bench("pulse_short", "Charge pump lone and simultaneous pulses",
                              pulse.body(full=False), lambda vector, corner: pulse.control(False),
                              lambda vector: pulse.SHORT_FIGURES, options="")

    def ota_bench(self):
        return evaluate.Bench("ota", "OTA loop gain with the stages on DUM", ota.body(),
                              lambda vector, corner: ota.control(), lambda vector: ota.FIGURES,
                              options="")

    def simulate(self, bench, points, corners=None):
        chosen = [corner for corner in self.corner_list
                  if corners is None or corner.name in corners]
        vectors = [self.vector(point) for point in points]
        return self.evaluator.run(bench, vectors, chosen)

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    def dc_rules(self, corners):
        """Rows of every corner, a rule with a max or an absolute value as two.

        Each pair is written as two smooth rows, RULE and RULE_vds or
        RULE_neg, whose lesser is the rule, so that SLSQP never meets the
        kink of a max or of an absolute value.
        """
        rules = []

        def pair(rule, other, device, corner, scale, unit):
            return [Rule(row_name(rule, device, corner), scale, unit),
                    Rule(row_name(other, device, corner), scale, unit)]

        for corner in corners:
            for device in STAGE_DEVICES + OTA_DEVICES:
                for point in POINTS:
                    for state in PUMP_STATES:
                        rules += pair("saturation", "saturation_vds",
                                      f"{device.label}:{point}:{steering(device, state)}",
                                      corner, 0.1, "V")
            for device in BIAS_DEVICES:
                rules += pair("saturation", "saturation_vds", device.label, corner, 0.1, "V")
            for point in POINTS:
                for state in PUMP_STATES:
                    rules += pair("dum_tracking", "dum_tracking_neg", f"ota:{point}:{state}",
                                  corner, 1.0, "mV")
            for label in EQUAL_DRAINS:
                rules += pair("equal_drain", "equal_drain_neg", label, corner, 0.01, "V")
            rules += pair("random_mismatch", "random_mismatch_neg", "pump", corner, 1.0, "%")
            rules += [Rule(row_name("ota_offset", f"ota:{point}:{state}", corner), 1.0, "mV")
                      for point in POINTS for state in PUMP_STATES]
            rules.append(Rule(row_name("supply_current", "block", corner), 1.0, "uA"))
            rules += [Rule(row_name(f"pump_current_{bound}", pump, corner), 1.0, "uA")
                      for pump in PUMP_STATES for bound in ("min", "max")]
            for point in POINTS:
                rules += pair("window_mismatch", "window_mismatch_neg", f"pump:{point}",
                              corner, 1.0, "%")
        if self.area_row:
            rules.append(Rule(row_name("area", "core"), 100.0, "um2"))
        return rules

    def transient_rules(self, corners):
        rules = []
        for corner in corners:
            rules.append(Rule(row_name("phase_margin", "ota", corner), 1.0, "deg"))
            for figure in ("q_up", "q_dn"):
                rules += [Rule(row_name(f"charge_{bound}", figure, corner), 1.0, "fC")
                          for bound in ("min", "max")]
            rules.append(Rule(row_name("net_charge", "block", corner), 1.0, "fC"))
            for pair in ("dn", "up"):
                rules += [Rule(row_name(f"overlap_{bound}", pair, corner), 1.0, "ps")
                          for bound in ("min", "max")]
        return rules

    def corner_rows(self, figures, point, sizes=None):
        """Rule values and objectives of one point at one corner."""
        sizes = self.sized(point) if sizes is None else sizes
        if self.least_area:
            window = FIXED_WINDOW[1] - FIXED_WINDOW[0]
        else:
            window = point[self.index("v_hi")] - point[self.index("v_lo")]
        quiet = QUIET
        rows = []

        def read(name, state, point):
            return figures[f"{name}[{dc.index_of(state, point)}]"]

        for device in STAGE_DEVICES + OTA_DEVICES:
            for place in POINTS:
                for state in PUMP_STATES:
                    rows += [float(value) for value in saturation_pieces(
                        *(read(f"{device.label}_{quantity}", state, place)
                          for quantity in SATURATION))]
        for device in BIAS_DEVICES:
            rows += [float(value) for value in saturation_pieces(
                *(read(f"{device.label}_{quantity}", "off", "mid") for quantity in SATURATION))]
        for place in POINTS:
            for state in PUMP_STATES:
                error = 1e3 * read("dum", state, place)
                rows += [DUM_ERROR_MAX - error, DUM_ERROR_MAX + error]
        for label in EQUAL_DRAINS:
            step = figures[f"v_{label}_0[{quiet}]"] - figures[f"v_{label}_1[{quiet}]"]
            rows += [EQUAL_DRAIN_MAX - step, EQUAL_DRAIN_MAX + step]

        up, dn = read("up_current", "up", "mid"), read("dn_current", "dn", "mid")
        systematic = self.mismatch(up, dn)
        spread = SIGMA_FACTOR * 3 * 100 * self.mismatch_sigma(figures, sizes)
        rows += [MISMATCH_MAX - spread - systematic, MISMATCH_MAX - spread + systematic]
        for place in POINTS:
            for state in PUMP_STATES:
                sigma = self.offset_sigma(figures, sizes, dc.index_of(state, place))
                rows.append(OFFSET_MAX - SIGMA_FACTOR * 3 * 1e3 * sigma)
        rows.append(SUPPLY_MAX - 1e6 * figures[f"supply[{quiet}]"])
        for current in (up, dn):
            rows += [1e6 * current - PUMP_MIN, PUMP_MAX - 1e6 * current]

        pieces = []
        for place in POINTS:
            signed = self.mismatch(read("up_current", "up", place), read("dn_current", "dn", place))
            rows += [WINDOW_MISMATCH_MAX - signed, WINDOW_MISMATCH_MAX + signed]
            pieces += [[signed, window], [-signed, window]]
        return rows, pieces

    @staticmethod
    def mismatch(up, dn):
        """Signed UP/DN mismatch in percent, as the dc bench prints it."""
        return 200 * (up - dn) / (up + dn)

    def mismatch_sigma(self, figures, sizes):
        """Relative sigma of I_UP / I_DN by Pelgrom's law, as a fraction."""
        total = 0.0
        for name, device in MISMATCH_DEVICES.items():
            group = sizes[device.group[0]][device.group[1]]
            gm, current = (figures[f"{device.label}_{quantity}[{QUIET}]"] for quantity in CURRENT)
            # Every reference group is five units of the stage group it copies
            fingers = group["fingers"] * group.get("units", 1)
            total += pelgrom.sigma(self.table[group["device"]], abs(gm / current), group["w"],
                                   group["l"], fingers) ** 2
        return math.sqrt(total)

    def offset_terms(self, figures, sizes, index):
        """Each summing-node device's share of the offset variance, in V2, input-referred."""
        transconductance = sum(abs(figures[f"{label}_gm[{index}]"]) for label in INPUT_DEVICES)
        if transconductance <= 0:
            raise EvaluationError(f"the OTA's input pairs carry no transconductance at "
                                  f"sweep point {index}")
        terms = {}
        for device in OFFSET_DEVICES:
            group = sizes[device.group[0]][device.group[1]]
            gm, current = (abs(figures[f"{device.label}_{quantity}[{index}]"])
                           for quantity in CURRENT)
            if current <= 0:
                terms[device.label] = 0.0
                continue
            sigma = pelgrom.sigma(self.table[group["device"]], gm / current, group["w"],
                                  group["l"], group["fingers"])
            terms[device.label] = (current * sigma / transconductance) ** 2
        return terms

    def offset_sigma(self, figures, sizes, index):
        """Input-referred sigma of the OTA's offset at one sweep point, in volts."""
        return math.sqrt(sum(self.offset_terms(figures, sizes, index).values()))

    def evaluate(self, points, corners=None):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        results = self.simulate(self.rules_bench(), points, corners)
        rules = np.full((len(points), len(self.rules)), np.nan)
        objectives = np.full((len(points), self.scenarios, len(self.objectives)), np.nan)
        per_corner = (len(self.rules) - int(self.area_row)) // len(self.corners)
        for index, point in enumerate(points):
            sizes = self.sized(point)
            for name, figures in results.items():
                position = self.corners.index(name)
                rows, pieces = self.corner_rows(figures[index], point, sizes)
                rules[index, position * per_corner:(position + 1) * per_corner] = rows
                if not self.least_area:
                    objectives[index, position * PIECES:(position + 1) * PIECES] = pieces
            if self.least_area:
                objectives[index, :, 0] = AREA_MAX - self.area_margin(point, sizes)
            if self.area_row:
                rules[index, -1] = self.area_margin(point, sizes)
        return Evaluation(objectives, rules)

    def area_margin(self, point, sizes=None):
        try:
            return AREA_MAX - area.total(self.sized(point) if sizes is None else sizes)
        except area.AreaError as error:
            raise EvaluationError(f"area model: {error}") from None

    def evaluate_solution(self, points, corners=None):
        """Rows of the ota bench and the short pulse bench."""
        points = np.atleast_2d(np.asarray(points, dtype=float))
        margins = self.simulate(self.ota_bench(), points, corners)
        charges = self.simulate(self.pulse_bench(), points, corners)
        per_corner = len(self.solution_rules) // len(self.corners)
        rules = np.full((len(points), len(self.solution_rules)), np.nan)
        for index in range(len(points)):
            for name in charges:
                position = self.corners.index(name)
                rows = self.solution_rows(margins[name][index], charges[name][index])
                rules[index, position * per_corner:(position + 1) * per_corner] = rows
        return rules

    @staticmethod
    def solution_rows(loop, pulses):
        """Rows of one corner from the ota bench's and the pulse bench's figures."""
        rows = [min(loop["phase_margin_deg"]) - PHASE_MARGIN_MIN]
        for figure in ("q_up_fc", "q_dn_fc"):
            rows += [pulses[figure] - CHARGE_MIN, CHARGE_MAX - pulses[figure]]
        rows.append(NET_CHARGE_MAX - pulses["q_net_fc"])
        for pair in ("dn", "up"):
            overlaps = pulses[f"{pair}_overlap_ps"]
            rows += [min(overlaps) - OVERLAP_MIN, OVERLAP_MAX - max(overlaps)]
        return rows


# Front A leaves the area row out. The area model puts the designer's
# sizing at 9587 um2, and the stages, bias network and driver alone take
# 3888 um2 with every size of the front at its least, which leaves less
# than the two Miller capacitors need, so no sizing of its parameters meets
# 5000 um2. The area of each front point is reported beside it instead.
# Without the area row the OTA's sizes trade nothing against the window or
# the mismatch, so they stay at the designer's values, which meet the OTA's
# rows, and each gradient is 15 vectors rather than 19.
FRONTS = {"window": {"area_row": False, "fixed": ("pair_n_w", "pair_p_w", "top_w")},
          "area":   {"area_row": False, "least_area": True}}


def problem(front=None, **settings):
    if front is not None:
        if front not in FRONTS:
            raise EvaluationError(f"the charge pump has no front {front!r}; "
                                  f"known: {', '.join(FRONTS)}")
        settings = {**FRONTS[front], **settings}
    return ChargePump(**settings)
