# ----------------------------------------------------------------------------
# test_coupling.py      Switch gate to bias coupling report
# ----------------------------------------------------------------------------

from decimal import Decimal

import pytest

from conftest import CASES, load_script

coupling = load_script("layout/coupling.py")

NETLISTS = CASES / "coupling"
DN = "cp_dn_stage"


def report(capsys, *argv):
    code = coupling.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    values = {}
    for line in out.splitlines()[1:-1]:
        pair, value = line.split("=")
        values[pair.strip()] = value.strip()
    return values


# ============================================================================
# Sums
# ============================================================================

# 1.5 fF plus 0.25 fF, the second written with its nets the other way round
def test_two_capacitors_sum():
    totals = coupling.coupling(NETLISTS / "two_caps.spice", DN)
    assert totals[("DN", "NBIAS")] == Decimal("1.75")
    assert totals[("DNB", "NCAS")] == Decimal("0.002")
    assert totals[("DN", "NCAS")] == 0
    assert totals[("DNB", "NBIAS")] == 0


def test_every_pair_printed(capsys):
    code, out, _ = report(capsys, DN, "--netlist", str(NETLISTS / "two_caps.spice"))
    assert code == 0
    assert figures(out) == {"DN-NBIAS": "1.7500", "DN-NCAS": "0.0000",
                            "DNB-NBIAS": "0.0000", "DNB-NCAS": "0.0020"}
    assert out.splitlines()[-1].split() == ["largest", "DN-NBIAS", "=", "1.7500"]


def test_up_stage_nets(capsys):
    code, out, _ = report(capsys, "cp_up_stage", "--netlist", str(NETLISTS / "up_stage.spice"))
    assert code == 0
    assert figures(out) == {"UPB-PBIAS": "4.3543", "UPB-PCAS": "0.0533",
                            "UP-PBIAS": "0.7677", "UP-PCAS": "0.0445"}


def test_continued_line():
    totals = coupling.coupling(NETLISTS / "continued.spice", DN)
    assert totals[("DN", "NBIAS")] == Decimal("1.5")


def test_substrate_ties_read():
    totals = coupling.coupling(NETLISTS / "substrate.spice", DN)
    assert totals[("DN", "NBIAS")] == Decimal("1.5")


# SPICE reads a trailing F as femto, so 1e-15F is 1e-30 F.
@pytest.mark.parametrize("text, femto", [
    ("1.5e-15", "1.5"), ("0.25f", "0.25"), ("53.3a", "0.0533"), ("2fF", "2"),
    ("1p", "1000"), ("1e-15F", "1E-15"), ("abc", None), ("1e", None), ("1x", None),
])
def test_values(text, femto):
    value = coupling.femtofarads(text)
    assert value == (None if femto is None else Decimal(femto))


# ============================================================================
# Largest and limit
# ============================================================================

@pytest.mark.parametrize("name, pair", [
    ("larger_dnb.spice", "DNB-NCAS"),
    ("larger_dn.spice", "DN-NBIAS"),
])
def test_largest_picked(capsys, name, pair):
    code, out, _ = report(capsys, DN, "--netlist", str(NETLISTS / name))
    assert code == 0
    assert out.splitlines()[-1].split() == ["largest", pair, "=", "0.3000"]


def test_limit_met(capsys):
    code, _, err = report(capsys, DN, "--netlist", str(NETLISTS / "limit_at.spice"),
                          "--limit", "1.0")
    assert (code, err) == (0, "")


def test_limit_just_past(capsys):
    code, _, err = report(capsys, DN, "--netlist", str(NETLISTS / "limit_past.spice"),
                          "--limit", "1.0")
    assert code == 1
    assert "DNB-NBIAS = 1.0001 fF is above the limit of 1.0 fF" in err


@pytest.mark.parametrize("limit", ["-0.1", "one", "nan"])
def test_limit_refused(capsys, limit):
    code, out, err = report(capsys, DN, "--netlist", str(NETLISTS / "limit_at.spice"),
                            "--limit", limit)
    assert code == 1 and out == ""
    assert "is not a capacitance in fF" in err


# ============================================================================
# Refused input
# ============================================================================

@pytest.mark.parametrize("cell, name, words", [
    (DN, "absent.spice",         "no such extracted netlist"),
    (DN, "garbled_value.spice",  "garbled_value.spice:8: cannot read capacitor line"),
    (DN, "garbled_fields.spice", "garbled_fields.spice:8: cannot read capacitor line"),
    (DN, "negative.spice",       "is negative"),
    (DN, "missing_net.spice",    "has no net DNB"),
    (DN, "no_caps.spice",        "holds no capacitors"),
    (DN, "split_net.spice",      "resistor R0 splits net DN"),
    (DN, "up_stage.spice",       "no subcircuit cp_dn_stage"),
    (DN, "twice.spice",          "twice.spice:6: a second subcircuit cp_dn_stage"),
    ("cp_nokit_stage", "two_caps.spice", "unknown cell cp_nokit_stage"),
])
def test_refused(capsys, cell, name, words):
    code, out, err = report(capsys, cell, "--netlist", str(NETLISTS / name))
    assert code == 1 and out == ""
    assert words in err


def test_default_path(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(coupling, "EXTRACTED", tmp_path)
    code, _, err = report(capsys, DN)
    assert code == 1
    assert f"{tmp_path / 'cp_dn_stage.spice'}: no such extracted netlist" in err
