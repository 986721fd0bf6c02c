# ----------------------------------------------------------------------------
# test_sizing.py      Sizing reader, subcircuit writer and pulse bench
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, ROOT, load_script
from lompar.sizing import SizingError

netlist = load_script("blocks/charge_pump/netlist.py")
bench = load_script("benches/stage_pulse.py")

SIZING = CASES / "sizing"


def subcircuit(text, name):
    block = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.S | re.M)
    assert block, f"no subcircuit {name}"
    return block.group(0).splitlines()


# ============================================================================
# Refused sizing files
# ============================================================================

REFUSED = [
    ("garbled.toml",          ["not valid TOML"]),
    ("absent.toml",           ["no such sizing file"]),
    ("missing_group.toml",    ["[dn_stage.cascode]", "missing"]),
    ("missing_key.toml",      ["[dn_stage.switch]", "l is missing"]),
    ("w_below.toml",          ["[dn_stage.switch]", "w = 0.415", "0.42"]),
    ("l_below.toml",          ["[dn_stage.switch]", "l = 0.145", "0.15"]),
    ("w_off_grid.toml",       ["[dn_stage.switch]", "w = 2.502", "grid"]),
    ("l_off_grid.toml",       ["[dn_stage.switch]", "l = 0.1525", "grid"]),
    ("w_string.toml",         ["[dn_stage.switch]", "w = '2.5'"]),
    ("fingers_zero.toml",     ["[dn_stage.switch]", "fingers = 0"]),
    ("fingers_fraction.toml", ["[dn_stage.switch]", "fingers = 2.5"]),
    ("units_zero.toml",       ["[dn_stage.source]", "units = 0"]),
    ("unknown_key.toml",      ["[dn_stage.switch]", "'width'"]),
    ("device_nokit.toml",     ["[dn_stage.switch]", "'nokit_fet'"]),
    ("hold_nokit.toml",       ["[ota.hold]", "'nokit'", "pfet_g5v0d10v5", "cap_mim_m3_2"]),
    ("capacitor_nokit.toml",  ["[ota.miller_upper]", "device 'nokit' is not one of",
                               "cap_mim_m3_2"]),
    ("stage_not_table.toml",  ["dn_stage", "not a table"]),
    ("units_in_switch.toml",  ["[dn_stage.switch]", "may not have units"]),
    ("../output_stage/stale_group.toml", ["[dn_stage.bleed]", "not a group of [dn_stage]"]),
    ("lvt_l_below.toml",      ["[up_stage.source]", "l = 0.3", "pfet_01v8_lvt", "0.35 um"]),
    ("l_near_edge.toml",      ["[dn_stage.cascode]", "l = 0.504", "nfet_01v8 at 0.5 um"]),
    ("w_near_edge.toml",      ["[dn_stage.switch]", "w = 0.996", "nfet_01v8 at 1.0 um"]),
]

IDS = [entry[0] for entry in REFUSED]


@pytest.mark.parametrize("name, words", REFUSED, ids=IDS)
def test_netlist_refuses(tmp_path, name, words):
    out = tmp_path / "charge_pump.spice"
    with pytest.raises(SizingError) as error:
        netlist.write(SIZING / name, out)
    for word in words:
        assert word in str(error.value)
    assert not out.exists()


@pytest.mark.parametrize("name, words", REFUSED, ids=IDS)
def test_netlist_main_refuses(tmp_path, capsys, name, words):
    code = netlist.main(["--sizing", str(SIZING / name),
                         "--out", str(tmp_path / "charge_pump.spice")])
    assert code == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message


# ============================================================================
# Written netlist
# ============================================================================

def test_limit_accepted(tmp_path):
    out = tmp_path / "charge_pump.spice"
    netlist.write(SIZING / "w_at_limit.toml", out)
    assert "XMW1 OUT DN Y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2" in out.read_text()


def test_lvt_least_length_accepted(tmp_path):
    out = tmp_path / "charge_pump.spice"
    netlist.write(SIZING / "lvt_at_least.toml", out)
    assert "sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35" in out.read_text()


def test_stack_kinds_accepted(tmp_path):
    sizes = netlist.read(SIZING / "valid.toml")
    assert sizes["ota"]["miller_upper"]["device"] == "cap_mim_m3_2"
    assert sizes["ota"]["hold"]["device"] == "pfet_g5v0d10v5"
    out = tmp_path / "charge_pump.spice"
    netlist.write(SIZING / "valid.toml", out)
    lines = subcircuit(out.read_text(), "cp_ota")
    assert "XCC2 OUT GN sky130_fd_pr__cap_mim_m3_2 W=44 L=19" in lines
    assert "XMD VSS OUT VSS VSS sky130_fd_pr__pfet_g5v0d10v5 W=45 L=19.5 m=1 mult=1" in lines


def test_netlist_main_writes(tmp_path, capsys):
    out = tmp_path / "charge_pump.spice"
    assert netlist.main(["--sizing", str(SIZING / "valid.toml"), "--out", str(out)]) == 0
    assert capsys.readouterr().err == ""
    assert out.exists()


@pytest.mark.parametrize("cell, ports", [
    ("cp_dn_stage", "NBIAS NCAS DN DNB OUT DUM VSS"),
    ("cp_up_stage", "PBIAS PCAS UP UPB OUT DUM VDD"),
])
def test_subcircuit(tmp_path, cell, ports):
    out = tmp_path / "charge_pump.spice"
    netlist.write(SIZING / "valid.toml", out)
    lines = subcircuit(out.read_text(), cell)

    assert lines[0] == f".subckt {cell} {ports}"
    sources = [line.split()[0] for line in lines if line.startswith("XMS")]
    assert sources == [f"XMS{unit}" for unit in range(1, 6)]

    # m= on kit devices only
    for line in lines:
        if line.startswith("X") and re.search(r"\bm=", line, re.I):
            assert line.split()[5].startswith("sky130_fd_pr__"), line


def test_committed_netlist_current(tmp_path):
    out = tmp_path / "charge_pump.spice"
    netlist.write(ROOT / "blocks" / "charge_pump" / "sizing.toml", out)
    committed = ROOT / "blocks" / "charge_pump" / "charge_pump.spice"
    assert out.read_text() == committed.read_text()


def test_committed_bench_current(tmp_path):
    out = tmp_path / "stage_pulse.sp"
    bench.write(out)
    assert out.read_text() == (ROOT / "benches" / "stage_pulse.sp").read_text()


# ============================================================================
# Steering waveforms
# ============================================================================

def active_time(points, idle):
    """Time between the mid-points of the first departure and return."""
    edges = [(start + end) / 2 for (start, before), (end, after)
             in zip(points, points[1:]) if before != after]
    assert len(edges) >= 2
    assert points[0][1] == idle
    return edges[1] - edges[0]


@pytest.mark.parametrize("out_idle, dum_idle", [(0, 1), (1, 0)])
def test_steering_overlap(out_idle, dum_idle):
    start = bench.pulse_times()[0]
    (out_lead, out_lag), (dum_lead, dum_lag) = bench.CASES["overlap"]
    out = bench.steering([start], out_idle, out_lead, out_lag)
    dum = bench.steering([start], dum_idle, dum_lead, dum_lag)

    out_time = active_time(out, out_idle)
    dum_time = active_time(dum, dum_idle)
    assert out_time == pytest.approx(bench.WIDTH + bench.OVERLAP)
    assert dum_time == pytest.approx(bench.WIDTH - bench.OVERLAP)
    assert (out_time + dum_time) / 2 == pytest.approx(1e-9)

    # Make before break, so the OUT gate leads on both edges.
    assert out[1][0] < dum[1][0]
    assert out[3][0] > dum[3][0]


@pytest.mark.parametrize("case, sign", [("late", 1), ("early", -1)])
def test_steering_skew(case, sign):
    """The DUM gate is the OUT gate moved by SKEW, late or early."""
    start = bench.pulse_times()[0]
    (out_lead, out_lag), (dum_lead, dum_lag) = bench.CASES[case]
    out = bench.steering([start], 0, out_lead, out_lag)
    dum = bench.steering([start], 1, dum_lead, dum_lag)
    assert active_time(out, 0) == pytest.approx(bench.WIDTH)
    assert active_time(dum, 1) == pytest.approx(bench.WIDTH)
    for index in (1, 3):
        assert dum[index][0] - out[index][0] == pytest.approx(sign * bench.SKEW)
