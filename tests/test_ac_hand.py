# ----------------------------------------------------------------------------
# test_ac_hand.py      ac bench against one saturated source transistor
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import load_script

ac = load_script("benches/ac.py")

BOLTZMANN = 1.380649e-23
COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"

# The kit's typical models, included directly as the sign-off does
MODELS = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
          ".param process_mc_factor=1", ".param mismatch_factor=1"]
MODELS += [f".include {COMBINED}/continuous/{name}.spice" for name in (
    "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
    "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
MODELS += [f".include {COMBINED}/corners/tt.spice",
           f".include {COMBINED}/corners/tt/specialized_cells.spice",
           f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
           f".include {COMBINED}/rescap/res_typical__cap_typical__lin.spice"]

# One pfet source whose gate sits a fixed 0.9 V below VDD, so that a
# disturbance of the supply reaches the output only through gds.
SOURCE = """
.subckt charge_pump VDD VSS IREF UP DN OUT
Vbias VDD gate 1.3
XM1 OUT gate VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 m=1 mult=1
Rref IREF VSS 10k
.ends charge_pump
"""

PROBES = """
let gm = @m.xcp.xm1.msky130_fd_pr__pfet_01v8[gm]
let gds = @m.xcp.xm1.msky130_fd_pr__pfet_01v8[gds]
let current = abs(@m.xcp.xm1.msky130_fd_pr__pfet_01v8[id])
print gm gds current
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if not COMBINED.is_dir():
        pytest.fail(f"the kit's models are not at {COMBINED}; PDK_ROOT must point at sky130A")
    folder = tmp_path_factory.mktemp("ac")
    deck = ac.deck().replace("Vsup vdd 0", "\n".join(MODELS + [".temp 27", ".param vdd=1.8"])
                             + "\nVsup vdd 0", 1)
    deck = deck.replace(".control", SOURCE + "\n.control", 1)
    deck = deck.replace("op\n", "op\n" + PROBES, 1)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for name in ("gm", "gds", "current", "psrr_db", "noise_pa"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        assert found, f"{name} was not printed"
        values[name] = float(found.group(1))
    return values


def test_psrr_against_output_conductance(measured):
    """20 log10(I / gds): the gate follows VDD, so only gds passes 1 V."""
    expected = 20 * math.log10(measured["current"] / measured["gds"])
    assert measured["psrr_db"] == pytest.approx(expected, abs=2.0)


def test_noise_against_channel_thermal_noise(measured):
    """sqrt(4 k T gamma gm) with gamma = 2/3, within 25%."""
    expected = 1e12 * math.sqrt(4 * BOLTZMANN * 300.15 * (2 / 3) * measured["gm"])
    assert measured["noise_pa"] == pytest.approx(expected, rel=0.25)
