# ----------------------------------------------------------------------------
# test_benches.py      Bench measurements against hand calculations
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT, load_script

pulse = load_script("benches/stage_pulse.py")
dc = load_script("benches/stage_dc.py")
study = load_script("benches/bleed_study.py")

# The stages are replaced by ideal current sources that follow the mean of
# the two steering gates, so every pulse carries exactly 50 uA for 1 ns on
# top of a 1 uA idle current.
IDEAL_STAGES = """
.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
Bpump OUT VSS I = 1u + 25u * (v(DN) / {vdd} + 1 - v(DNB) / {vdd})
.ends cp_dn_stage
.subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD
Bpump VDD OUT I = 1u + 25u * (1 - v(UPB) / {vdd} + v(UP) / {vdd})
.ends cp_up_stage
"""

# Fixed node voltages stand in for the stages, 10 mV and 20 mV across the
# switches in the sense that conducts.
FIXED_STAGES = """
.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
Vx x VSS 0.2
Va a VSS 0.21
.ends cp_dn_stage
.subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD
Vx x VSS 1.6
Va a VSS 1.58
Vground VSS 0 0
.ends cp_up_stage
"""


def run_deck(tmp_path, deck, stages):
    """The generated deck without its kit devices, with stand-in stages."""
    kept = [line for line in deck.read_text().splitlines() if not line.startswith("XM")]
    text = "\n".join(kept).replace(".control", ".param vdd=1.8\n" + stages + "\n.control")
    path = tmp_path / "run.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def values(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, f"{name} was not printed"
    return [float(value) for value in found]


# ============================================================================
# Pulse bench
# ============================================================================

def test_pulse_charge_by_hand(tmp_path):
    deck = tmp_path / "stage_pulse.sp"
    pulse.write(out_path=deck)
    output = run_deck(tmp_path, deck, IDEAL_STAGES)

    for side in ("dn", "up"):
        assert values(output, f"q_{side}_rest_fc") == [pytest.approx(50.0, abs=0.05)]
        assert values(output, f"q_{side}_train_fc") == [pytest.approx(50.0, abs=0.05)]
        assert values(output, f"q_{side}_rest_loss_fc") == [pytest.approx(0.0, abs=0.05)]


def test_steering_mean_width():
    times = [pulse.REST_AT]
    outer = pulse.steering(times, idle=0, outer=True)
    inner = pulse.steering(times, idle=1, outer=False)
    outer_width = outer[3][0] - outer[1][0]
    inner_width = inner[3][0] - inner[1][0]
    assert outer_width == pytest.approx(pulse.WIDTH + pulse.OVERLAP)
    assert inner_width == pytest.approx(pulse.WIDTH - pulse.OVERLAP)
    assert outer[1][0] < inner[1][0] and inner[3][0] < outer[3][0]


# ============================================================================
# Switch-drop bench
# ============================================================================

def test_switch_drop_by_hand(tmp_path):
    deck = tmp_path / "stage_dc.sp"
    dc.write(out_path=deck)
    output = run_deck(tmp_path, deck, FIXED_STAGES)

    assert values(output, "dn_switch_drop_mv") == [pytest.approx(10.0, abs=1e-6)] * 2
    assert values(output, "up_switch_drop_mv") == [pytest.approx(20.0, abs=1e-6)] * 2


# ============================================================================
# Bleed study reader
# ============================================================================

def test_study_reads_every_figure():
    text = "\n".join(f"{name} = {index}.5" for index, name in enumerate(study.FIGURES))
    assert study.figures(text) == {name: index + 0.5 for index, name in enumerate(study.FIGURES)}


def test_study_refuses_missing_figure():
    text = "\n".join(f"{name} = 1.0" for name in study.FIGURES[1:])
    with pytest.raises(RuntimeError, match=study.FIGURES[0]):
        study.figures(text)


def test_study_refuses_garbled_figure():
    text = "\n".join(f"{name} = nan-ish" for name in study.FIGURES)
    with pytest.raises(RuntimeError, match="not a number"):
        study.figures(text)


def test_switch_drop_bench_is_current(tmp_path):
    deck = tmp_path / "stage_dc.sp"
    dc.write(out_path=deck)
    assert (ROOT / "benches" / "stage_dc.sp").read_text() == deck.read_text()
