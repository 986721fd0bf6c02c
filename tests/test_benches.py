# ----------------------------------------------------------------------------
# test_benches.py      Bench measurements against hand calculations
# ----------------------------------------------------------------------------

import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT, load_script

pulse = load_script("benches/stage_pulse.py")
dc = load_script("benches/stage_dc.py")
study = load_script("benches/stage_study.py")

# The stages are replaced by ideal current sources that follow the mean of
# the two steering gates, so every pulse carries exactly 50 uA for 1 ns in
# every drive case, and nothing flows at rest.
BIAS = """
.subckt cp_bias IREF NBIAS PBIAS PCAS VDD VSS
Rref IREF VSS 100k
.ends cp_bias
"""

IDEAL_STAGES = BIAS + """
.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
Bpump OUT VSS I = 25u * (v(DN) / {vdd} + 1 - v(DNB) / {vdd})
.ends cp_dn_stage
.subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD
Bpump VDD OUT I = 25u * (1 - v(UPB) / {vdd} + v(UP) / {vdd})
.ends cp_up_stage
"""

# Stand-ins whose output current moves by +1% per 0.45 V for DN and by -2%
# per 0.45 V for UP, with Y held 10 mV and 20 mV away from OUT in the sense
# that the current flows.
FIXED_STAGES = BIAS + """
.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
Bpump OUT VSS I = 50u * (1 + 0.01 * (v(OUT) - 0.9) / 0.45)
By y VSS V = v(OUT) - 0.01
.ends cp_dn_stage
.subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD
Bpump VDD OUT I = 50u * (1 - 0.02 * (v(OUT) - 0.9) / 0.45)
By y 0 V = v(OUT) + 0.02
.ends cp_up_stage
"""


def run_deck(tmp_path, deck, stages):
    """The generated deck without its kit devices, with stand-in stages.

    The bench's own copy of the bias network is left with one resistor, so
    that the reference current has a path.
    """
    kept = [line for line in deck.read_text().splitlines()
            if not line.startswith(("XM", "XR"))]
    text = "\n".join(kept).replace(".ends bench_bias", "Rtie IREF VSS 100k\n.ends bench_bias")
    text = text.replace(".control", ".param vdd=1.8\n" + stages + "\n.control")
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
        assert values(output, f"q_{side}_skew_fc") == [pytest.approx(50.0, abs=0.05)] * 2


def test_pulse_idle_current_taken_off(tmp_path):
    """A 2 uA idle current adds 2 uA x 22 ns to the raw charge and is taken off."""
    deck = tmp_path / "stage_pulse.sp"
    pulse.write(out_path=deck)
    idle = IDEAL_STAGES.replace("I = 25u *", "I = 2u + 25u *")
    output = run_deck(tmp_path, deck, idle)
    for side in ("dn", "up"):
        assert values(output, f"q_{side}_rest_fc") == [pytest.approx(50.0, abs=0.05)]
    raw = re.search(r"^q_dn_rest_fc_raw\s*=\s*(\S+)", output, re.M)
    assert abs(float(raw.group(1))) == pytest.approx((50e-15 + 2e-6 * 22e-9), rel=1e-3)


# ============================================================================
# Switch-drop bench
# ============================================================================

def test_dc_bench_by_hand(tmp_path):
    deck = tmp_path / "stage_dc.sp"
    dc.write(out_path=deck)
    output = run_deck(tmp_path, deck, FIXED_STAGES)

    assert values(output, "dn_current_edge_pct") == [pytest.approx(-1.0, abs=1e-6),
                                                     pytest.approx(1.0, abs=1e-6)]
    assert values(output, "up_current_edge_pct") == [pytest.approx(2.0, abs=1e-6),
                                                     pytest.approx(-2.0, abs=1e-6)]
    assert values(output, "dn_switch_drop_mv") == [pytest.approx(10.0, abs=1e-6)]
    assert values(output, "up_switch_drop_mv") == [pytest.approx(20.0, abs=1e-6)]


# ============================================================================
# Stage study reader
# ============================================================================

runs = load_script("benches/runs.py")


def test_study_reads_a_figure():
    assert runs.figure("swing_dn_mv = 2.5\n", "swing_dn_mv") == 2.5


def test_study_refuses_missing_figure():
    with pytest.raises(RuntimeError, match="swing_up_mv"):
        runs.figure("swing_dn_mv = 2.5\n", "swing_up_mv")


def test_study_refuses_garbled_figure():
    with pytest.raises(RuntimeError, match="not a number"):
        runs.figure("swing_dn_mv = nan-ish\n", "swing_dn_mv")


def test_dc_bench_is_current(tmp_path):
    deck = tmp_path / "stage_dc.sp"
    dc.write(out_path=deck)
    assert (ROOT / "benches" / "stage_dc.sp").read_text() == deck.read_text()


# ============================================================================
# Stage study variants
# ============================================================================

CELLS = """.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
XMS1 x NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 m=2
XMW1 OUT DN y VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 m=2
XMW2 DUM DNB y VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 m=2
.ends cp_dn_stage
.subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD
XMW1 y UPB OUT VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=4
XMW2 DUM UP y VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=4
.ends cp_up_stage
"""


def test_ammeters(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    study.ammeters(tmp_path)
    text = cells.read_text()
    assert "XMW1 OUT DN y_out VSS" in text and "XMW2 DUM DNB y_dum VSS" in text
    assert "XMW1 y_out UPB OUT VDD" in text and "XMW2 DUM UP y_dum VDD" in text
    assert text.count("Vswitch_out y_out y 0") == 2 and text.count("Vswitch_dum y_dum y 0") == 2
    assert "XMS1 x NBIAS VSS VSS" in text


def test_ammeters_refuse_missing_switch(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.replace("XMW2 DUM DNB y VSS", "XMW2 DUM DNB z VSS"))
    with pytest.raises(RuntimeError, match="cp_dn_stage: no switch on Y with gate DNB"):
        study.ammeters(tmp_path)


def test_switch_windows_tile_the_pulse():
    parts = study.windows()
    assert [name for name, _, _ in parts] == ["before", "start overlap", "body", "end overlap", "tail"]
    for (_, _, finish), (_, begin, _) in zip(parts, parts[1:]):
        assert finish == begin
    assert parts[0][1] < pulse.REST_AT < parts[1][2]
    assert parts[-1][2] == pytest.approx(pulse.REST_AT + pulse.WIDTH + pulse.TAIL)


def test_switch_deck_signs():
    deck = study.switch_deck(".title x\n.control\nset num_threads=1\ntran 100p 880n\n.endc\n.end\n")
    assert "let q_dn_out_0 = 1e15 * q_dn_out_0_raw" in deck
    assert "let q_up_out_0 = -1e15 * q_up_out_0_raw" in deck
    assert "i(v.xdn_overlap.vswitch_out)" in deck
    assert deck.count("meas tran q_") == 4 * len(study.windows())
    assert "option method=gear" in deck


def test_switch_deck_refuses_missing_analysis():
    with pytest.raises(RuntimeError, match="tran"):
        study.switch_deck(".control\n.endc\n.end\n")


# ============================================================================
# Block DC bench
# ============================================================================

block_dc = load_script("benches/dc.py")

# A stand-in block: UP sources 50 uA and DN sinks 51.5 uA, VDD carries
# 123 uA of its own, and DUM sits 1 mV above OUT with UP on, 1 mV below with
# DN on, shifted by a 0.5 mV offset.
IDEAL_BLOCK = """
.subckt charge_pump VDD VSS IREF UP DN OUT
Bup VDD OUT I = 50u * v(UP) / 1.8
Bdn OUT VSS I = 51.5u * v(DN) / 1.8
Iquiet VDD VSS 123u
Rref IREF VSS 10k
Bdum dum VSS V = v(OUT) + 0.001 * (v(UP) - v(DN)) / 1.8 + 0.0005
.ends charge_pump
"""


def test_block_dc_by_hand(tmp_path):
    """(50 - 51.5) / 50.75 = -2.956%, the same over the whole window."""
    deck = tmp_path / "dc.sp"
    block_dc.write(deck)
    output = run_deck(tmp_path, deck, IDEAL_BLOCK)

    assert values(output, "i_up_ua") == [pytest.approx(50.0, rel=1e-6)]
    assert values(output, "i_dn_ua") == [pytest.approx(51.5, rel=1e-6)]
    assert values(output, "mismatch_mid_pct") == [pytest.approx(-2.956, rel=1e-3)]
    assert values(output, "mismatch_pct") == [pytest.approx(2.956, rel=1e-3)]
    assert values(output, "iq_ua") == [pytest.approx(123.0, rel=1e-6)]
    assert values(output, "dum_error_mv") == [pytest.approx(value, abs=1e-6)
                                              for value in (1.5, 0.5) * 3]
    assert values(output, "ota_offset_mv") == [pytest.approx(0.5, abs=1e-6)]


@pytest.mark.parametrize("current", ["50u + 4u * (v(OUT) - 0.45) / 0.9",
                                     "54u - 4u * (v(OUT) - 0.45) / 0.9"],
                         ids=["worst at 1.35 V", "worst at 0.45 V"])
def test_block_dc_picks_worst_mismatch(tmp_path, current):
    """UP runs between 50 uA and 54 uA, so the worst is 200 x 2.5 / 105.5 at one end."""
    deck = tmp_path / "dc.sp"
    block_dc.write(deck)
    output = run_deck(tmp_path, deck, IDEAL_BLOCK.replace("I = 50u * v(UP)",
                                                          f"I = ({current}) * v(UP)"))
    assert values(output, "mismatch_pct") == [pytest.approx(200 * 2.5 / 105.5, rel=1e-3)]


def test_block_dc_sweep_points():
    assert block_dc.index(0.45) == 0
    assert block_dc.index(0.9) == 3
    assert block_dc.index(1.35) == 6
    for volts in (0.47, 0.5, 1.4, 0.4):
        with pytest.raises(ValueError):
            block_dc.index(volts)


def test_block_dc_bench_is_current(tmp_path):
    deck = tmp_path / "dc.sp"
    block_dc.write(deck)
    assert (ROOT / "benches" / "dc.sp").read_text() == deck.read_text()


# ============================================================================
# OTA loop-gain bench
# ============================================================================

ota_bench = load_script("benches/ota.py")

# A stand-in OTA of DC gain 1000 with poles at 1 kHz and 1 MHz.
TWO_POLE_OTA = """
.subckt cp_ota INP INN OUT NBIAS VDD VSS
Egain first VSS INP INN 1000
Rfirst first second 1k
Cfirst second VSS 159.1549n
Ebuffer third VSS second VSS 1
Rsecond third OUT 1k
Csecond OUT VSS 159.1549p
.ends cp_ota
"""


def two_pole_margin():
    """180 + phase of 1000 / ((1 + jf/1k) (1 + jf/1M)) where its magnitude is 1."""
    frequency = np.logspace(3, 9, 200001)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    unity = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[unity]))


def test_ota_phase_margin_by_hand(tmp_path):
    deck = tmp_path / "ota.sp"
    ota_bench.write(deck)
    output = run_deck(tmp_path, deck, IDEAL_STAGES + TWO_POLE_OTA)
    expected = two_pole_margin()
    assert 50 < expected < 55
    assert values(output, "phase_margin_deg") == [pytest.approx(expected, abs=0.5)] * 9


def test_ota_bench_is_current(tmp_path):
    deck = tmp_path / "ota.sp"
    ota_bench.write(deck)
    assert (ROOT / "benches" / "ota.sp").read_text() == deck.read_text()


# ============================================================================
# Supply current by part
# ============================================================================

branches = load_script("benches/branches.py")

BLOCK_CELLS = """.subckt charge_pump VDD VSS IREF UP DN OUT
Xbias IREF NBIAS PBIAS PCAS VDD VSS cp_bias
Xdriver UP DN UPS UPBS DNS DNBS VDD VSS cp_driver
Xdn NBIAS IREF DNS DNBS OUT DUM VSS cp_dn_stage
Xup PBIAS PCAS UPS UPBS OUT DUM VDD cp_up_stage
Xota OUT DUM DUM NBIAS VDD VSS cp_ota
.ends charge_pump
"""


def test_branch_ammeters():
    text = branches.ammeters(BLOCK_CELLS)
    assert "Xbias IREF NBIAS PBIAS PCAS VDD_Xbias VSS cp_bias" in text
    assert "Xup PBIAS PCAS UPS UPBS OUT DUM VDD_Xup cp_up_stage" in text
    assert "Xdn NBIAS IREF DNS DNBS OUT DUM VSS cp_dn_stage" in text
    assert "Vsupply_up VDD VDD_Xup 0" in text and "Vsupply_ota VDD VDD_Xota 0" in text
    assert "Vsupply_dn" not in text


def test_branch_ammeters_refuse_missing_part():
    with pytest.raises(RuntimeError, match="Xota"):
        branches.ammeters(BLOCK_CELLS.replace("Xota OUT DUM DUM NBIAS VDD VSS cp_ota\n", ""))


def test_branch_currents_by_hand(tmp_path):
    """Stand-in parts drawing 10, 20, 40 and 50 uA sum to 120 uA."""
    parts = "".join(
        f".subckt {cell} {ports}\nIdraw VDD VSS {current}u\n.ends {cell}\n"
        for cell, ports, current in (
            ("cp_bias", "IREF NBIAS PBIAS PCAS VDD VSS", 10),
            ("cp_driver", "UP DN UPS UPBS DNS DNBS VDD VSS", 20),
            ("cp_dn_stage", "NBIAS NCAS DN DNB OUT DUM VDD", 0),
            ("cp_up_stage", "PBIAS PCAS UP UPB OUT DUM VDD", 40),
            ("cp_ota", "INP INN OUT NBIAS VDD VSS", 50)))
    cells = branches.ammeters(BLOCK_CELLS)
    deck = "* test\n.param vdd=1.8\n" + parts.replace("VSS", "0") + cells.replace(
        " VSS ", " 0 ") + "\nVsup vdd 0 {vdd}\nVup up 0 {vdd}\nXcp vdd 0 iref up dn out charge_pump\n"
    deck = branches.control(deck + ".control\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    for name, current in (("bias", 10), ("driver", 20), ("up", 40), ("ota", 50)):
        assert values(done.stdout, f"{name}_ua") == [pytest.approx(current, rel=1e-6)]
    assert values(done.stdout, "total_ua") == [pytest.approx(120, rel=1e-6)]


# ============================================================================
# Block pulse benches
# ============================================================================

pulse_decks = load_script("benches/pulse.py")

# A stand-in block whose UP current is 50 uA and DN current 48 uA while
# their inputs are high, with the driver's and the bias network's nodes
# made to follow them.
PULSED_BLOCK = """
.subckt charge_pump VDD VSS IREF UP DN OUT
Bup VDD OUT I = 50u * v(UP) / 1.8
Bdn OUT VSS I = 48u * v(DN) / 1.8
Rref IREF VSS 10k
Rnbias nbias VSS 1k
Rpbias pbias VSS 1k
Rpcas pcas VSS 1k
Edns dns VSS DN VSS 1
Ednbs dnbs VSS VDD DN 1
Eupbs upbs VSS VDD UP 1
Eups ups VSS UP VSS 1
.ends charge_pump
"""


@pytest.fixture(scope="module")
def pulsed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    pulse_decks.write(folder)
    return {name: run_deck(folder, folder / f"{name}.sp", PULSED_BLOCK)
            for name in ("pulse", "pulse_short")}


@pytest.mark.parametrize("name", ["pulse", "pulse_short"])
def test_pulse_charges_by_hand(pulsed, name):
    """50 uA for exactly 1 ns is 50.0 fC, and 48 uA 48.0 fC."""
    output = pulsed[name]
    assert values(output, "q_up_fc") == [pytest.approx(50.0, rel=0.01)]
    assert values(output, "q_dn_fc") == [pytest.approx(48.0, rel=0.01)]


@pytest.mark.parametrize("name", ["pulse", "pulse_short"])
def test_pulse_net_charge_by_hand(pulsed, name):
    """UP exceeds DN by 2 uA for 1 ns: 2.0 fC into OUT, positive."""
    output = pulsed[name]
    assert values(output, "q_net_signed")[0] == pytest.approx(2.0, rel=0.01)
    expected = 3 if name == "pulse" else 1
    assert values(output, "q_net_fc") == [pytest.approx(2.0, rel=0.01)] * expected


def test_pulse_net_charge_sign(tmp_path):
    """With DN the larger, the signed net charge turns negative and its magnitude stays."""
    pulse_decks.write(tmp_path)
    swapped = PULSED_BLOCK.replace("50u * v(UP)", "48u * v(UP)").replace("48u * v(DN)",
                                                                        "50u * v(DN)")
    output = run_deck(tmp_path, tmp_path / "pulse_short.sp", swapped)
    assert values(output, "q_net_signed") == [pytest.approx(-2.0, rel=0.01)]
    assert values(output, "q_net_fc") == [pytest.approx(2.0, rel=0.01)]


def test_pulse_train_and_driver_figures(pulsed):
    output = pulsed["pulse"]
    assert values(output, "q_up_train_fc") == [pytest.approx(50.0, rel=0.01)]
    assert values(output, "q_dn_train_fc") == [pytest.approx(48.0, rel=0.01)]
    assert len(values(output, "bias_shift_mv")) == 8
    # The stand-in's gates follow the inputs exactly, so no pair overlaps.
    assert all(value < 0 for value in values(output, "dn_overlap_ps"))
    assert values(output, "dn_width_change_ps") == [pytest.approx(0.0, abs=1.0)]


def test_pulse_decks_are_current(tmp_path):
    pulse_decks.write(tmp_path)
    for name in ("pulse", "pulse_short"):
        assert (ROOT / "benches" / f"{name}.sp").read_text() == (tmp_path / f"{name}.sp").read_text()


# ============================================================================
# Noise budget
# ============================================================================

noise_budget = load_script("benches/noise_budget.py")


def test_noise_groups():
    assert noise_budget.group_of("xcp.xbias.xmps3") == "PMOS diode and its feed"
    assert noise_budget.group_of("xcp.xdn.xms2") == "DN stage sources"
    assert noise_budget.group_of("xcp.xota.xmip1") == "OTA"
    with pytest.raises(RuntimeError, match="xcp.xnew.xm1"):
        noise_budget.group_of("xcp.xnew.xm1")


def test_noise_budget_by_hand():
    """3 pA and 4 pA in one group make 5 pA; 12 pA alone stays 12 pA."""
    text = "\n".join([
        "onoise.m.xcp.xdn.xms1.msky130_fd_pr__nfet_01v8 = 3e-12",
        "onoise.m.xcp.xdn.xms1.msky130_fd_pr__nfet_01v8.id = 2.9e-12",
        "onoise.m.xcp.xdn.xms2.msky130_fd_pr__nfet_01v8 = 4e-12",
        "onoise.r.xcp.xbias.xrn.x0.rsky130_fd_pr__res_high_po = 12e-12",
    ])
    found = noise_budget.contributions(text)
    assert set(found) == {"xcp.xdn.xms1", "xcp.xdn.xms2", "xcp.xbias.xrn.x0"}
    parts = noise_budget.budget(found)
    assert parts["DN stage sources"] == pytest.approx(5.0)
    assert parts["reference"] == pytest.approx(12.0)
    assert parts["OTA"] == 0.0


@pytest.mark.parametrize("text, words", [
    ("", "no device noise"),
    ("onoise.m.xcp.xdn.xms1.msky130_fd_pr__nfet_01v8 = nan", "not a density"),
    ("onoise.m.xcp.xdn.xms1.msky130_fd_pr__nfet_01v8 = -1e-12", "not a density"),
])
def test_noise_budget_refuses(text, words):
    with pytest.raises(RuntimeError, match=words):
        noise_budget.budget(noise_budget.contributions(text))


def test_noise_control_keeps_both_on():
    deck = noise_budget.control("* x\nVdn dn 0 0\n.control\ntran 1n 2n\n.endc\n.end\n")
    assert "alter vdn $level" in deck and "noise v(sense) vsup lin 1 1e+06 1e+06 1" in deck
    assert "tran" not in deck


# ============================================================================
# Long Monte Carlo and plots
# ============================================================================

mc = load_script("benches/mc.py")
plots = load_script("benches/plots.py")


@pytest.mark.parametrize("values, worst", [([1.0, 3.0], 2 + 3 * 2 ** 0.5),
                                           ([-1.0, -3.0], 2 + 3 * 2 ** 0.5),
                                           ([0.0, 0.0, 0.0], 0.0)])
def test_mc_spread_by_hand(values, worst):
    """Mean 2 and sigma sqrt(2): the farther of the two ends, on either side."""
    mean, sigma, found = mc.spread(values)
    assert abs(mean) == pytest.approx(abs(sum(values) / len(values)))
    assert found == pytest.approx(worst)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], []])
def test_mc_spread_refuses(values):
    with pytest.raises(RuntimeError):
        mc.spread(values)


def test_plot_table_reader(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" v-sweep  i(vout)\n 0.45 5e-05\n 0.46 5.01e-05\n")
    volts, current = plots.single(path)
    assert list(volts) == [0.45, 0.46] and list(current) == [5e-05, 5.01e-05]
    path.write_text(" v-sweep\n 0.45\n 0.46\n")
    with pytest.raises(RuntimeError):
        plots.single(path)


def test_runs_control_and_subcircuit():
    assert runs.control("* x\nV1 a 0 1\n.control\nop\n.endc\n.end\n", ["tran 1n 2n"]) == (
        "* x\nV1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="no control block"):
        runs.control("* x\nV1 a 0 1\n.end\n", ["op"])
    with pytest.raises(RuntimeError, match="no subcircuit cp_bias"):
        runs.subcircuit(".subckt other A\n.ends other\n", "cp_bias")
