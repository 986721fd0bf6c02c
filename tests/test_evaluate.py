# ----------------------------------------------------------------------------
# test_evaluate.py      Evaluator parser, corners, bins and failure paths
# ----------------------------------------------------------------------------

from concurrent.futures import Future
from pathlib import Path

import pytest

from lompar import evaluate
from lompar.evaluate import Bench, Corner, EvaluationError, Evaluator

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "evaluate"
LIMITS = ROOT / "signoff" / "charge_pump.limits.toml"
EXPECTED = [["gain", "gain", "offset"]] * 2


def read(name):
    return (CASES / name).read_text()


# ============================================================================
# Parser
# ============================================================================

def test_parse_good_run():
    values = evaluate.parse(read("good.out"), EXPECTED, "case")
    assert values[0]["gain"] == [1.234567890123456, 2.0]
    assert values[0]["offset"] == pytest.approx(-3.141592653589793e-3, rel=1e-15)
    assert values[1]["offset"] == 0.0


@pytest.mark.parametrize("name, words", [
    ("garbled.out", "offset at vector 0"),
    ("short.out", "fewer than 12"),
    ("missing.out", "offset is missing at vector 1"),
    ("repeated.out", "printed more than 1 times at vector 1"),
    ("error.out", "failed at vector 1: Error: no such vector"),
    ("timestep.out", "Timestep too small"),
    ("outside.out", "before the first vector"),
])
def test_parse_refuses(name, words):
    with pytest.raises(EvaluationError, match=words):
        evaluate.parse(read(name), EXPECTED, "case")


def test_parse_refuses_marker_beyond_batch():
    with pytest.raises(EvaluationError, match="marker of vector 1 in a batch of 1"):
        evaluate.parse(read("good.out"), EXPECTED[:1], "case")


@pytest.mark.parametrize("text, value", [
    ("5.002124506917754e-05", 5.002124506917754e-05),
    ("-1.00000000000e+00", -1.0),
    ("0", 0.0),
])
def test_number_takes_full_precision(text, value):
    assert evaluate.number(text) == value


@pytest.mark.parametrize("text", ["5.00212e-05", "1.0", "nan", "inf", "1.2.3", ""])
def test_number_refuses(text):
    with pytest.raises(ValueError):
        evaluate.number(text)


# ============================================================================
# Corners, kit files and bins
# ============================================================================

def test_corners_of_the_specification():
    corners = evaluate.corners(LIMITS)
    assert len(corners) == 21
    assert corners[0] == Corner("tt", "tt", 1.8, 27.0)
    assert {corner.name for corner in corners} >= {"ss_1v62_m40", "ff_1v98_125"}
    slow = [corner for corner in corners if corner.name == "ss_1v62_125"][0]
    assert (slow.res, slow.cap) == ("high", "high")


@pytest.mark.parametrize("text, words", [
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\ntemp = 27\n", "incomplete"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\nres = 'huge'\n", "huge"),
    ("[[corner]\n", "not valid TOML"),
    ("[limits]\n", "no \\[\\[corner\\]\\] table"),
])
def test_corners_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(EvaluationError, match=words):
        evaluate.corners(path)


def test_corners_missing_file(tmp_path):
    with pytest.raises(EvaluationError, match="no such specification"):
        evaluate.corners(tmp_path / "none.toml")


def test_header_includes_the_corner_files():
    lines = evaluate.header(Corner("ss_1v62_125", "ss", 1.62, 125, "high", "high"))
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text and "corners/ss/specialized_cells.spice" in text
    assert "res_high__cap_high__lin.spice" in text and "parameters_res_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.62" in text
    assert ".lib" not in text


def test_header_refuses_a_missing_kit(tmp_path):
    with pytest.raises(EvaluationError, match="kit file .* is missing"):
        evaluate.header(Corner("nokit", "tt", 1.8, 27), kit_root=tmp_path)


def test_bins_of_the_kit():
    lengths, widths = evaluate.bins("nfet_01v8")
    assert {0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0} <= set(lengths)
    assert 0.42 in widths
    assert evaluate.bins("pfet_01v8_lvt")[0][0] == 0.35


def test_bins_refuse_an_unknown_device():
    with pytest.raises(EvaluationError, match="no subcircuit of nokit"):
        evaluate.bins("nokit")
    with pytest.raises(EvaluationError, match="no subcircuit of nokit"):
        evaluate.least("nokit")


def test_interior_bins_leave_out_the_least_and_largest_sizes():
    lengths, widths = evaluate.interior_bins("nfet_01v8")
    assert lengths == [0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
    assert widths == [0.55, 1.0, 3.0, 5.0, 7.0]
    assert 0.55 not in evaluate.interior_bins("nfet_01v8_lvt")[1]
    assert evaluate.interior_bins("pfet_01v8_lvt")[0][0] == 0.5


def test_least_sizes_of_each_model():
    assert evaluate.least("nfet_01v8") == (0.15, 0.42)
    assert evaluate.least("pfet_01v8_lvt") == (0.35, 0.42)


@pytest.mark.parametrize("edges", [[0.5, 0.52], [0.52, 0.5]])
def test_near_edge_picks_the_closer(edges):
    assert evaluate.near_edge(0.514, edges, 0.02) == 0.52
    assert evaluate.near_edge(0.506, edges, 0.02) == 0.5


def test_near_edge_just_outside_the_step():
    assert evaluate.near_edge(0.5 + 0.0101, [0.5], 0.01) is None
    assert evaluate.near_edge(0.5 + 0.0099, [0.5], 0.01) == 0.5


# ============================================================================
# Runs, with a stand-in for ngspice
# ============================================================================

def bench():
    return Bench("case", "stand-in bench", ["R1 a 0 1k"],
                 lambda vector, corner: ["op", f"print gain offset"],
                 lambda vector: ["gain", "gain", "offset"])


def evaluator(tmp_path, ngspice="ngspice_good", **settings):
    return Evaluator(lambda names: "* no cells\n", ["width"], tmp_path, jobs=1,
                     ngspice=str(CASES / ngspice), **settings)


TT = Corner("tt", "tt", 1.8, 27)


def test_run_reads_every_vector(tmp_path):
    values = evaluator(tmp_path).run(bench(), [{"width": 1.0}, {"width": 2.0}], [TT])
    assert values["tt"][1]["gain"] == [1.234567890123999, 2.000000000000001]
    deck = (tmp_path / "case" / "tt" / "run.sp").read_text()
    assert ".param width=1" in deck and "alterparam width=2" in deck
    assert deck.count("reset") == 1
    assert "set num_threads=1" in (tmp_path / "case" / "tt" / ".spiceinit").read_text()


def test_run_names_corner_vector_and_folder(tmp_path):
    with pytest.raises(EvaluationError) as error:
        evaluator(tmp_path, "ngspice_error").run(bench(), [{"width": 1.0}, {"width": 2.0}], [TT])
    text = str(error.value)
    assert "case at tt" in text and "vector 1" in text and str(tmp_path / "case" / "tt") in text


def test_run_refuses_a_crash_after_all_figures(tmp_path):
    with pytest.raises(EvaluationError, match="exited with 1"):
        evaluator(tmp_path, "ngspice_crash").run(bench(), [{"width": 1.0}, {"width": 2.0}], [TT])


def test_run_refuses_a_missing_simulator(tmp_path):
    with pytest.raises(EvaluationError, match="did not start"):
        evaluator(tmp_path, "ngspice_none").run(bench(), [{"width": 1.0}], [TT])


def test_run_refuses_an_empty_batch(tmp_path):
    with pytest.raises(EvaluationError, match="empty"):
        evaluator(tmp_path).run(bench(), [], [TT])


def test_run_refuses_a_vector_without_a_parameter(tmp_path):
    with pytest.raises(EvaluationError, match="no parameter width"):
        evaluator(tmp_path).run(bench(), [{"length": 1.0}], [TT])


class Recorder:
    """An object with the executor interface that runs each job at once."""

    def __init__(self):
        self.calls = 0

    def submit(self, function, *args):
        self.calls += 1
        future = Future()
        future.set_result(function(*args))
        return future


def test_run_takes_any_executor(tmp_path):
    recorder = Recorder()
    corners = [TT, Corner("ss_1v62_m40", "ss", 1.62, -40, "high", "high")]
    values = evaluator(tmp_path, executor=recorder).run(bench(), [{"width": 1.0},
                                                                 {"width": 2.0}], corners)
    assert recorder.calls == 2 and set(values) == {"tt", "ss_1v62_m40"}


@pytest.mark.parametrize("text, count", [("3", 3), ("", None)])
def test_workers_from_lompar_jobs(monkeypatch, text, count):
    monkeypatch.setenv("LOMPAR_JOBS", text)
    assert evaluate.workers() == (count or evaluate.cores())


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_workers_refuse_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("LOMPAR_JOBS", text)
    with pytest.raises(EvaluationError, match="LOMPAR_JOBS"):
        evaluate.workers()


def test_run_waits_for_another_run_on_its_folder(tmp_path):
    """A batch started while another holds the folder's lock writes nothing
    until that lock is given up."""
    import fcntl
    import threading

    tmp_path.mkdir(exist_ok=True)
    holder = (tmp_path / ".lock").open("w")
    fcntl.flock(holder, fcntl.LOCK_EX)
    done = []
    thread = threading.Thread(target=lambda: done.append(
        evaluator(tmp_path).run(bench(), [{"width": 1.0}, {"width": 2.0}], [TT])))
    thread.start()
    thread.join(timeout=2.0)
    assert thread.is_alive() and not (tmp_path / "case").exists()
    fcntl.flock(holder, fcntl.LOCK_UN)
    holder.close()
    thread.join()
    assert done and done[0]["tt"][1]["gain"]
