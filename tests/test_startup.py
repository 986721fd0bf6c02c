# ----------------------------------------------------------------------------
# test_startup.py      Start-up bench deck, reader and judgement
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, load_script

startup = load_script("benches/startup.py")
HERE = CASES / "startup"
WHERE = "tt, 1us ramp, filter case, in build/startup/tt_1us"


def corner(name):
    return startup.pick([name])[0]


def figures(worst, settle):
    return {"dum_error_mv": 0.5, "worst_error_mv": worst, "settle_us": settle,
            "supply_ua": 150.0}


# ============================================================================
# Reader
# ============================================================================

def test_reads_every_figure():
    found = startup.read((HERE / "good.out").read_text(), "filter", WHERE)
    assert found == {"dum_error_mv": 1.25, "worst_error_mv": 1.31, "settle_us": 4.2,
                     "supply_ua": 152.3, "out_v": 0.45}


def test_held_case_reads_no_output_voltage():
    found = startup.read((HERE / "good.out").read_text(), "held", WHERE)
    assert set(found) == set(startup.FIGURES["held"])


@pytest.mark.parametrize("name, message", [("missing.out", "settle_us missing"),
                                           ("garbled.out", "worst_error_mv: .* is not a number"),
                                           ("error.out", "ngspice failed: .*out of interval"),
                                           ("repeated.out", "supply_ua printed more than once")])
def test_refuses_a_bad_run(name, message):
    with pytest.raises(startup.StartupError, match=message) as raised:
        startup.read((HERE / name).read_text(), "filter", WHERE)
    assert str(raised.value).startswith(WHERE)


def test_refuses_a_failed_exit(tmp_path):
    startup.prepare(tmp_path / "run")
    with pytest.raises(startup.StartupError, match="exited with 3") as raised:
        startup.run_case(corner("tt"), "1us", "filter", tmp_path / "run",
                         ngspice=str(HERE / "ngspice_crash"))
    for word in ("tt", "1us ramp", "filter case", str(tmp_path / "run")):
        assert word in str(raised.value)


def test_refuses_an_unknown_corner():
    with pytest.raises(startup.StartupError, match="no corner nokit"):
        startup.pick(["tt", "nokit"])


# ============================================================================
# Judgement
# ============================================================================

@pytest.mark.parametrize("worst, settles", [(3.001, False), (2.999, True)])
def test_error_limit_both_ways(worst, settles):
    assert startup.settles(figures(worst, 2.0)) is settles


@pytest.mark.parametrize("settle, settles", [(10.001, False), (9.999, True), (-38.8, True)])
def test_settle_limit_both_ways(settle, settles):
    assert startup.settles(figures(1.0, settle)) is settles


def test_row_names_the_verdict():
    assert startup.row("tt", "1us", "held", figures(3.5, 2.0)).endswith("does not settle")
    assert startup.row("tt", "1us", "held", figures(0.5, 2.0)).endswith(" settles")


# ============================================================================
# Deck
# ============================================================================

def pwl(deck, source):
    found = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)$", deck, re.M)
    assert found, f"{source} is not a PWL source"
    return found.group(1).split()


@pytest.mark.parametrize("name, ramp_name", [("tt", "1us"), ("ss_1v62_m40", "100us")])
def test_ramp_times_and_supply(name, ramp_name):
    ramp = startup.RAMPS[ramp_name]
    deck = startup.deck(corner(name), ramp, "held")
    for source in ("Vsup", "Vrefsup"):
        points = pwl(deck, source)
        assert float(points[0]) == 0 and float(points[1]) == 0
        assert float(points[2]) == pytest.approx(ramp, rel=1e-9)
        assert points[3] == "{vdd}"
    supply = re.search(r"^\.param vdd=(\S+)$", deck, re.M)
    assert float(supply.group(1)) == corner(name).vdd
    assert re.search(r"^Iref refsup iref 10u$", deck, re.M)

    analysis = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert float(analysis.group(2)) == pytest.approx(ramp + 20e-6, rel=1e-9)
    assert float(analysis.group(3)) == pytest.approx(min(ramp / 200, 50e-9), rel=1e-9)


def test_ss_supply_is_its_own():
    assert corner("ss_1v62_m40").vdd == 1.62
    assert ".param vdd=1.62" in startup.deck(corner("ss_1v62_m40"), 1e-6, "filter")


def test_held_case_holds_out_at_middle():
    deck = startup.deck(corner("tt"), 1e-6, "held")
    assert re.search(r"^Vout out 0 0\.9$", deck, re.M)
    assert not re.search(r"^Cfilter", deck, re.M)
    assert "out_v" not in deck


def test_filter_case_starts_empty():
    deck = startup.deck(corner("tt"), 1e-6, "filter")
    assert re.search(r"^Cfilter out 0 1e-09$", deck, re.M)
    assert re.search(r"^\.ic v\(out\)=0$", deck, re.M)
    assert not re.search(r"^Vout ", deck, re.M)
    assert "print out_v" in deck


def test_filter_case_pumps_up_then_rests():
    # UP alone for 18 us from the end of the ramp, 50 uA into 1 nF, then
    # both rest and the settle time counts from there
    ramp = 1e-6
    deck = startup.deck(corner("tt"), ramp, "filter")
    times = [float(value) for value in pwl(deck, "Vup")[0::2]]
    levels = pwl(deck, "Vup")[1::2]
    assert times == pytest.approx([0, ramp, ramp + 1e-9, ramp + 18e-6, ramp + 18e-6 + 1e-9],
                                  rel=1e-9)
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    analysis = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert float(analysis.group(2)) == pytest.approx(ramp + 38e-6, rel=1e-9)
    assert re.search(rf"settle_us = 1e6 \* \(last_over - {ramp + 18e-6:.6g}\)", deck)


def test_pumps_off_and_block_placed():
    deck = startup.deck(corner("tt"), 1e-6, "held")
    assert re.search(r"^Vup up 0 0$", deck, re.M)
    assert re.search(r"^Vdn dn 0 0$", deck, re.M)
    assert re.search(r"^Xcp vdd 0 iref up dn out charge_pump$", deck, re.M)
    assert "* Generated by benches/startup.py" in deck


def test_unknown_case_refused():
    with pytest.raises(startup.StartupError, match="no case 'open'"):
        startup.deck(corner("tt"), 1e-6, "open")


# ============================================================================
# Run
# ============================================================================

# The shortest case, about 7 s of one ngspice thread
def test_tt_held_run_through_ngspice(tmp_path):
    folder = tmp_path / "tt_1us"
    startup.prepare(folder)
    found = startup.run_case(corner("tt"), "1us", "held", folder)
    assert startup.settles(found)
    assert abs(found["dum_error_mv"]) < startup.ERROR_MAX
    assert 0 < found["supply_ua"] < startup.block.SUPPLY_MAX
