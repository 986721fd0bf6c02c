# ----------------------------------------------------------------------------
# test_offset_mc.py      OTA offset Monte Carlo reader and judgement
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, load_script

offset_mc = load_script("benches/offset_mc.py")
FOLDER = CASES / "offset_mc"


# ============================================================================
# Reader
# ============================================================================

def test_reads_nine_offsets_in_order():
    values = offset_mc.offsets((FOLDER / "good.out").read_text(), "good.out")
    assert values == pytest.approx([0.1 * number for number in range(1, 10)], rel=1e-12)


def test_picks_output_level_and_state():
    values = offset_mc.offsets((FOLDER / "good.out").read_text(), "good.out")
    # 0.45 V UP alone is the first run of the bench, 0.9 V UP alone the fourth
    assert offset_mc.pick(values, 0.45) == pytest.approx(0.1)
    assert offset_mc.pick(values, 0.9) == pytest.approx(0.4)
    assert offset_mc.pick(values, 0.9, "both_off") == pytest.approx(0.6)


@pytest.mark.parametrize("name, message", [("missing.out", "8 values"),
                                           ("garbled.out", "not a number"),
                                           ("error.out", "error")])
def test_refuses_a_bad_run(name, message):
    with pytest.raises(RuntimeError, match=message):
        offset_mc.offsets((FOLDER / name).read_text(), name)


# ============================================================================
# Judgement
# ============================================================================

@pytest.mark.parametrize("estimate, met", [(1.2001, False), (1.1999, True),
                                           (0.7999, False), (0.8001, True)])
def test_agreement_edge_both_ways(estimate, met):
    assert offset_mc.agrees(estimate, 1.0) is met


def test_agreement_refuses_no_sigma():
    with pytest.raises(RuntimeError, match="not positive"):
        offset_mc.agrees(1.0, 0.0)


def test_sigma_by_hand():
    # Samples 1, 2 and 3 have a sample sigma of exactly 1
    assert offset_mc.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(RuntimeError, match="too few"):
        offset_mc.sigma([1.0])
