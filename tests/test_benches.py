# ----------------------------------------------------------------------------
# test_benches.py      Bench measurements against hand calculations
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT, load_script

pulse = load_script("benches/stage_pulse.py")
dc = load_script("benches/stage_dc.py")
study = load_script("benches/stage_study.py")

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
# Stage study reader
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


# ============================================================================
# Stage study variants
# ============================================================================

RUN_DECK = """* run at tt
.param vdd=1.8
Vdn dn 0 PWL(0n 0 1n 1.8 2n 1.8 3n 0)
Vupb upb 0 PWL(0n 1.8 1n 0 2n 0 3n 1.8)
Xdn nbias ncas dn dnb out_dn dum_dn 0 cp_dn_stage
Xup pbias pcas up upb out_up dum_up vdd cp_up_stage
.end
"""

CELLS = """.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
XMB1 a NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XMS1 x NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 m=2
.ends cp_dn_stage
.subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD
XMB1 a PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
.ends cp_up_stage
"""


def run_folder(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def test_complement_inverts_every_level():
    assert study.complement(RUN_DECK, "dn", "1.8") == "0n 1.8 1n 0 2n 0 3n 1.8"
    assert study.complement(RUN_DECK, "upb", "1.8") == "0n 0 1n 1.8 2n 1.8 3n 0"


def test_complement_refuses_missing_source():
    with pytest.raises(RuntimeError, match="Vdnb"):
        study.complement(RUN_DECK, "dnb", "1.8")


def test_without_bleed(tmp_path):
    folder = run_folder(tmp_path)
    study.without_bleed(folder)
    cells = (folder / "cells.spice").read_text()
    assert "XMB1" not in cells and "XMS1" in cells


def test_with_dummies(tmp_path):
    folder = run_folder(tmp_path)
    study.with_dummies(folder)
    cells = (folder / "cells.spice").read_text()
    deck = (folder / "run.sp").read_text()

    assert ".subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS DNC" in cells
    assert ".subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD UPC" in cells
    assert "XDUMMY a DNC a VSS sky130_fd_pr__nfet_01v8" in cells
    assert "XDUMMY a UPC a VDD sky130_fd_pr__pfet_01v8" in cells
    assert "Vdnc dnc 0 PWL(0n 1.8 1n 0 2n 0 3n 1.8)" in deck
    assert "Xdn nbias ncas dn dnb out_dn dum_dn 0 dnc cp_dn_stage" in deck
    assert "Xup pbias pcas up upb out_up dum_up vdd upc cp_up_stage" in deck


def test_ammeters(tmp_path):
    folder = run_folder(tmp_path)
    cells = folder / "cells.spice"
    cells.write_text(CELLS.replace(
        "XMS1 x NBIAS", "XMW1 x DN a VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 m=2\nXMS1 x NBIAS"))
    study.ammeters(folder)
    text = cells.read_text()
    assert "XMW1 x DN a_switch VSS" in text
    assert "Vswitch_out a_switch a 0" in text and "Vswitch_dum b_switch b 0" in text


def test_switch_windows_tile_the_pulse():
    parts = study.windows()
    assert [name for name, _, _ in parts] == ["before", "start overlap", "body", "end overlap", "tail"]
    for (_, _, finish), (_, begin, _) in zip(parts, parts[1:]):
        assert finish == begin
    assert parts[0][1] < pulse.REST_AT < parts[1][2]
    assert parts[-1][2] == pytest.approx(pulse.REST_AT + pulse.WIDTH + pulse.TAIL)


def test_switch_deck_signs():
    deck = study.switch_deck(".title x\n.control\nset num_threads=1\ntran 100p 880n\n.endc\n.end\n")
    assert "let q_dn_out_0 = -1e15 * q_dn_out_0_raw" in deck
    assert "let q_up_out_0 = 1e15 * q_up_out_0_raw" in deck
    assert deck.count("meas tran q_") == 4 * len(study.windows())
    assert "let gap_dn_mv = 1e3 * (v_dn_b - v_dn_x)" in deck
    assert "let gap_up_mv = 1e3 * (v_up_x - v_up_b)" in deck


def test_switch_deck_refuses_missing_analysis():
    with pytest.raises(RuntimeError, match="tran"):
        study.switch_deck(".control\n.endc\n.end\n")
