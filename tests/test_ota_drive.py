# ----------------------------------------------------------------------------
# test_ota_drive.py      OTA drive bench deck, reader and judgement
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, load_script

drive = load_script("benches/ota_drive.py")
HERE = CASES / "ota_drive"
WHERE = "tt in build/ota_drive/tt"


def corner(name):
    return drive.pick([name])[0]


def figures(error, current):
    return {"dum_error_mv": error, "ota_current_ua": current,
            "stage_current_ua": current - 5.0, "extra_current_ua": 5.0}


def blocks(deck):
    """The control lines of each point, keyed by its comment."""
    control = deck[deck.index(".control"):deck.index(".endc")]
    found = {}
    for chunk in re.split(r"^\* ", control, flags=re.M)[1:]:
        title, _, rest = chunk.partition("\n")
        found[title] = rest.splitlines()
    return found


# ============================================================================
# Reader
# ============================================================================

def test_reads_every_point_in_order():
    found = drive.read((HERE / "good.out").read_text(), WHERE)
    assert list(found) == list(drive.POINTS)
    assert found[0.45, "up_alone"] == {"dum_error_mv": -2.17835040872694e-02,
                                       "ota_current_ua": 5.499999661102984e+01,
                                       "stage_current_ua": 4.998666661143996e+01,
                                       "extra_current_ua": 5.013330000000000e+00}
    assert found[1.35, "dn_alone"]["ota_current_ua"] == -5.49999973287196e+01


@pytest.mark.parametrize("name, message", [
    ("missing.out", "ota_current_ua missing at 0.9 V, dn alone"),
    ("garbled.out", "stage_current_ua at 0.45 V, dn alone: .* is not a number"),
    ("error.out", "ngspice failed: doAnalyses: iteration limit reached"),
    ("repeated.out", "dum_error_mv printed twice at 1.35 V, dn alone"),
])
def test_refuses_a_bad_run(name, message):
    with pytest.raises(drive.DriveError, match=message) as raised:
        drive.read((HERE / name).read_text(), WHERE)
    assert str(raised.value).startswith(WHERE)


def test_refuses_a_second_run_in_one_output():
    text = (HERE / "good.out").read_text()
    with pytest.raises(drive.DriveError, match="dum_error_mv printed after the last point"):
        drive.read(text + text, WHERE)


def test_refuses_an_empty_run():
    with pytest.raises(drive.DriveError, match="dum_error_mv missing at 0.45 V, up alone"):
        drive.read("ngspice-45 done\n", WHERE)


def test_refuses_a_failed_exit(tmp_path):
    folder = tmp_path / "tt"
    drive.prepare(folder)
    with pytest.raises(drive.DriveError, match="exited with 3") as raised:
        drive.run(corner("tt"), folder, ngspice=str(HERE / "ngspice_crash"))
    assert str(raised.value).startswith(f"tt in {folder}")


def test_refuses_an_unknown_corner():
    with pytest.raises(drive.DriveError, match="no corner nokit"):
        drive.pick(["tt", "nokit"])


def test_default_corners_are_the_low_supply():
    names = [found.name for found in drive.pick()]
    assert len(names) == 10 and "tt" not in names
    assert {found.vdd for found in drive.pick()} == {1.62}


# ============================================================================
# Judgement
# ============================================================================

@pytest.mark.parametrize("error, passes", [(3.001, False), (2.999, True),
                                           (-3.001, False), (-2.999, True)])
@pytest.mark.parametrize("state, current", [("up_alone", 55.0), ("dn_alone", -55.0)])
def test_error_limit_both_signs(error, passes, state, current):
    assert drive.passes(state, figures(error, current)) is passes


@pytest.mark.parametrize("state, current, passes", [
    ("up_alone", 54.49, False), ("up_alone", 54.51, True),
    ("dn_alone", -54.49, False), ("dn_alone", -54.51, True),
    ("up_alone", -55.0, False), ("dn_alone", 55.0, False),
])
def test_current_bound_both_directions(state, current, passes):
    assert drive.passes(state, figures(0.1, current)) is passes


@pytest.mark.parametrize("first, second", [(-2.5, 1.0), (1.0, -2.5)])
def test_worst_is_the_largest_error(first, second):
    found = {key: figures(0.01, drive.SIGNS[key[1]] * 55.0) for key in drive.POINTS}
    found[0.45, "dn_alone"]["dum_error_mv"] = first
    found[1.35, "up_alone"]["dum_error_mv"] = second
    expected = (0.45, "dn_alone") if abs(first) > abs(second) else (1.35, "up_alone")
    assert drive.worst(found) == expected
    assert drive.row("tt", found).split()[1] == f"{-2.5:.4f}"


def test_row_names_the_verdict():
    found = {key: figures(0.01, drive.SIGNS[key[1]] * 55.0) for key in drive.POINTS}
    assert drive.row("tt", found).endswith(" passes")
    found[0.9, "dn_alone"]["ota_current_ua"] = -50.0
    assert drive.row("tt", found).endswith("fails 1 of 6")


# ============================================================================
# Deck
# ============================================================================

@pytest.mark.parametrize("name", ["tt", "ss_1v62_m40"])
def test_supply_is_the_corners(name):
    deck = drive.deck(corner(name))
    vdd = corner(name).vdd
    assert re.search(rf"^\.param vdd={vdd:g}$", deck, re.M)
    assert re.search(r"^Vsup vdd 0 \{vdd\}$", deck, re.M)
    for title, lines in blocks(deck).items():
        high = "vup" if "up alone" in title else "vdn"
        low = "vupb" if "up alone" in title else "vdnb"
        assert f"alter {high} dc={vdd:g}" in lines
        assert f"alter {low} dc=0" in lines


def test_loop_closed_at_dum():
    deck = drive.deck(corner("tt"))
    assert re.search(r"^Xota out dum drive nbias vdd 0 cp_ota$", deck, re.M)
    assert re.search(r"^Vota drive dum 0$", deck, re.M)
    assert not re.search(r"^(Lbreak|Cinject|Vinject) ", deck, re.M)
    assert " ac " not in deck
    assert "* Generated by benches/ota_drive.py" in deck


def test_extra_source_adds_to_the_stage():
    # Iextra draws its value out of DUM, so it is positive with UP on alone,
    # beside the DN stage, and negative with DN on alone, beside the UP stage
    deck = drive.deck(corner("tt"))
    assert re.search(r"^Iextra dum 0 5e-06$", deck, re.M)
    found = blocks(deck)
    assert len(found) == 6
    for title, lines in found.items():
        sign = "" if "up alone" in title else "-"
        assert f"alter iextra dc={sign}5e-06" in lines
        assert f"let extra = {sign}5.5e-05 - (i(vdnsense) - i(vupsense))" in lines
        assert lines.index("alter iextra dc=$extra") < lines.index("print " + " ".join(
            drive.FIGURES))
        assert lines.count("op") == 2


def test_points_in_fixed_order():
    titles = list(blocks(drive.deck(corner("tt"))))
    assert titles == [drive.label(volts, state) for volts, state in drive.POINTS]
    assert titles[0] == "0.45 V, up alone" and titles[-1] == "1.35 V, dn alone"


# ============================================================================
# Run
# ============================================================================

# About 3 s of one ngspice thread
def test_tt_run_through_ngspice(tmp_path):
    folder = tmp_path / "tt"
    drive.prepare(folder)
    found = drive.run(corner("tt"), folder)
    assert drive.failures(found) == []
    for (volts, state), point in found.items():
        sign = drive.SIGNS[state]
        assert sign * point["ota_current_ua"] == pytest.approx(55.0, abs=1.0)
        assert sign * point["stage_current_ua"] == pytest.approx(50.0, abs=1.0)
        if state == "up_alone":
            load = point["stage_current_ua"] + point["extra_current_ua"]
            assert point["ota_current_ua"] == pytest.approx(load, abs=0.5)
