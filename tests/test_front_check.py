# ----------------------------------------------------------------------------
# test_front_check.py      Front points through the sign-off benches
# ----------------------------------------------------------------------------

import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, load_script

check = load_script("blocks/charge_pump/front_check.py")
dc = load_script("benches/dc.py")
FIXTURES = CASES / "front_check"


def test_rows_are_read_with_their_status():
    rows = check.rows((FIXTURES / "valid.txt").read_text(), "dc")
    assert [(row["row"], row["status"]) for row in rows] == [("up_current", "met"),
                                                           ("mismatch_window", "missed")]
    assert rows[1]["value"] == "3.216" and rows[1]["limit"] == "at most 3"
    assert rows[1]["where"].startswith("ff_1v62_125")


def test_garbled_row_line_fails():
    with pytest.raises(check.CheckError, match="unparsed row line"):
        check.rows((FIXTURES / "garbled.txt").read_text(), "dc")


def test_output_without_rows_fails():
    with pytest.raises(check.CheckError, match="printed no row"):
        check.rows((FIXTURES / "no_rows.txt").read_text(), "dc")


def test_configuration_names_the_point_netlist_and_deck():
    text = check.config_text("charge_pump_window_point_3", "build/x/charge_pump.spice",
                             "build/x/dc.sp")
    data = tomllib.loads(text)
    assert data["library"]["schematic"] == "build/x/charge_pump.spice"
    decks = {bench["name"]: bench["deck"] for bench in data["bench"]}
    assert decks == {"dc": "build/x/dc.sp", "pulse": "benches/pulse.sp",
                     "ota": "benches/ota.sp"}
    assert {row["figure"].split(".")[0] for row in data["spec"]} <= {"dc", "pulse", "ota"}
    assert "up_overlap" in [row["name"] for row in data["spec"]]


def test_specification_window_deck_is_the_committed_deck():
    assert dc.deck() == (ROOT / "benches" / "dc.sp").read_text()


@pytest.mark.parametrize("low, high", [(0.41234567891, 1.2987654321), (0.3, 1.5),
                                       (0.61, 1.19)])
def test_window_deck_sweeps_seven_points_from_edge_to_edge(tmp_path, low, high):
    """The sweep lines of a window deck, run on a resistor, end at HIGH."""
    text = dc.deck(low, high)
    sweeps = [line for line in text.splitlines() if line.startswith("dc Vout")]
    window = [line for line in sweeps if not line.startswith("dc Vout 0.9 0.9")]
    assert len(window) == 2 and window[0] == window[1]
    deck = tmp_path / "sweep.sp"
    deck.write_text("\n".join(["* sweep", "Vout a 0 0", "R1 a 0 1k", ".control",
                               "set numdgt=15",
                               window[0], "let n = length(v(a))", "let last = v(a)[6]",
                               "print n", "print last", ".endc", ".end", ""]))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    values = dict(line.split(" = ") for line in out.splitlines()
                  if line.startswith(("n = ", "last = ")))
    assert float(values["n"]) == 7
    assert float(values["last"]) == pytest.approx(high, abs=1e-8)


def test_window_ending_at_nine_tenths_reads_its_last_point():
    text = dc.deck(0.8923839219651828, 0.9)
    assert "let i_up_ua = 1e6 * dc1.i_up[6]" in text


def test_window_deck_reads_the_pump_currents_at_nine_tenths():
    text = dc.deck(0.41234567891, 1.2987654321)
    assert "let i_up_ua = 1e6 * dc4.i_up" in text.splitlines()
    assert "let i_dn_ua = 1e6 * dc5.i_dn" in text.splitlines()
    assert "let i_up_ua = 1e6 * dc1.i_up[3]" in dc.deck(0.6, 1.2)


def test_window_off_nine_tenths_reads_its_own_sweeps_of_one_point(tmp_path):
    """A window such as 0.634 V to 0.978 V has no sweep point at 0.9 V, so the
    currents come from sweeps of one point, read without an index."""
    text = dc.deck(0.634422, 0.978311)
    assert "let i_up_ua = 1e6 * dc4.i_up" in text.splitlines()
    assert "dc4.i_up[" not in text and "dc5.i_dn[" not in text
    assert "let iq_ua = 1e6 * dc3.iq" in text.splitlines()
    assert "let ota_offset_mv = 1e3 * dc3.dum_off" in text.splitlines()
    sweeps = [line for line in text.splitlines() if line.startswith("dc Vout")]
    assert len(sweeps) == 5
    lines = ["* one-point sweeps", "Vout a 0 0", "R1 a 0 1k", ".control"]
    for sweep in sweeps:
        lines += [sweep, "let i_up = -i(vout)", "let i_dn = -i(vout)", "let iq = -i(vout)"]
    lines += ["let i_up_ua = 1e6 * dc4.i_up", "let i_dn_ua = 1e6 * dc5.i_dn",
              "let iq_ua = 1e6 * dc3.iq", "print i_up_ua i_dn_ua iq_ua", ".endc", ".end"]
    deck = tmp_path / "points.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path)
    assert "Error" not in done.stdout + done.stderr
    assert "i_up_ua = 9.000000e+02" in done.stdout


@pytest.mark.parametrize("low, high", [(0.9001, 1.35), (0.45, 0.8999), (0.0, 1.2), (0.9, 0.9)])
def test_window_without_nine_tenths_is_refused(low, high):
    with pytest.raises(ValueError, match="does not hold"):
        dc.deck(low, high)


def test_front_folder_without_a_front_fails(tmp_path):
    folder = tmp_path / "window"
    folder.mkdir()
    with pytest.raises(check.front.FrontError, match="no such front file"):
        check.main([str(folder)])


def test_front_without_a_solved_point_fails(tmp_path):
    folder = tmp_path / "window"
    folder.mkdir()
    problem = check.block.problem(front="window")
    model = check.nbi.Model(problem, check.nbi.Settings())
    check.front.Writer(folder / "front.csv", problem, model)
    with pytest.raises(check.CheckError, match="no solved point"):
        check.main([str(folder)])


def test_sizing_file_reads_back_as_the_same_sizes(tmp_path):
    problem = check.block.problem(front="window")
    sizes = problem.sized(problem.start)
    path = tmp_path / "point.toml"
    path.write_text(check.sizing_text(sizes, ["point.toml      test sizing"]))
    assert check.netlist.read(path) == sizes


def test_checkpoint_check_without_a_checkpoint_fails(tmp_path):
    folder = tmp_path / "window"
    folder.mkdir()
    with pytest.raises(check.front.FrontError, match="no such checkpoint file"):
        check.main([str(folder), "--checkpoint"])


def test_sizes_are_rounded_to_the_grid():
    sizes = {"stage": {"source": {"device": "nfet_01v8", "w": 19.28777, "l": 4.0,
                                  "fingers": 2}}}
    check.on_grid(sizes)
    assert sizes["stage"]["source"]["w"] == 19.29 and sizes["stage"]["source"]["l"] == 4.0
    assert sizes["stage"]["source"]["fingers"] == 2
