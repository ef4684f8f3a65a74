import numpy as np
import pytest

from model import trim
from model.trim import Trim

LSB = 0.6


# Search codes
@pytest.mark.parametrize("offset_mv, code", [
    (-20.0, 0),
    (-9.01, 0),          # below code 1's decision at -15 LSB
    (-8.99, 1),
    (-4.21, 8),
    (-0.01, 15),
    (0.0, 15),           # a zero residual reads low
    (0.01, 16),
    (4.21, 23),
    (8.99, 30),
    (9.01, 31),          # above code 31's decision at +15 LSB
    (20.0, 31),
])
def test_search_known_codes(offset_mv, code):
    assert trim.search(offset_mv, Trim(lsb_mv=LSB, half_side=-1)) == code


def test_search_on_either_side_of_every_decision():
    # with HALF's unit on ITN, code c is kept once the offset exceeds (c - 16) LSB
    model = Trim(lsb_mv=LSB, half_side=-1)
    for code in range(1, 32):
        boundary = (code - 16) * LSB
        assert trim.search(boundary + 0.001, model) == code
        assert trim.search(boundary - 0.001, model) == code - 1


def test_search_vectorised_matches_scalar():
    offsets = np.linspace(-12, 12, 97)
    codes = trim.search(offsets, Trim(lsb_mv=LSB))
    assert codes.shape == offsets.shape
    assert list(codes) == [trim.search(float(x), Trim(lsb_mv=LSB)) for x in offsets]


# Residual in normal operation
def test_residual_at_mid_codes():
    model = Trim(lsb_mv=LSB)
    assert trim.residual_mv(0.0, 15, model) == pytest.approx(0.3)
    assert trim.residual_mv(0.0, 16, model) == pytest.approx(-0.3)
    assert trim.residual_mv(1.5, 18, model) == pytest.approx(0.0)


def test_half_on_itp_leaves_the_residual_one_lsb_low():
    # HALF's unit on ITP reads each trial half an LSB high, so the search ends one LSB low
    model = Trim(lsb_mv=LSB, half_side=1)
    assert trim.search(0.0, model) == 14
    offsets = np.linspace(-8.3, 9.5, 2001)
    residual = trim.residual_mv(offsets, trim.search(offsets, model), model) / LSB
    assert residual.min() > 0.5 - 1e-9
    assert residual.max() <= 1.5 + 1e-9


def test_search_residual_within_half_lsb():
    model = Trim(lsb_mv=LSB)
    offsets = np.linspace(-9.0, 9.0, 2001)
    residual = trim.residual_mv(offsets, trim.search(offsets, model), model) / LSB
    assert np.all(np.abs(residual) <= 0.5 + 1e-9)


def test_half_on_itn_centres_the_residual():
    model = Trim(lsb_mv=LSB, half_side=-1)
    offsets = np.linspace(-9.0, 9.0, 2001)
    residual = trim.residual_mv(offsets, trim.search(offsets, model), model) / LSB
    assert np.all(np.abs(residual) <= 0.5 + 1e-9)


# Comparator memory
def test_memory_flips_its_band_only():
    ideal = Trim(lsb_mv=LSB, half_side=-1)
    slow = Trim(lsb_mv=LSB, memory_lsb=0.25, half_side=-1)
    boundary = (16 - 16) * LSB
    assert trim.search(boundary + 0.10 * LSB, ideal) == 16
    assert trim.search(boundary + 0.10 * LSB, slow) == 15
    assert trim.search(boundary + 0.24 * LSB, slow) == 15
    assert trim.search(boundary + 0.26 * LSB, slow) == 16
    assert trim.search(boundary - 0.10 * LSB, slow) == 15


def test_memory_shifts_every_decision():
    slow = Trim(lsb_mv=LSB, memory_lsb=0.25)
    # a grid off the decisions, where rounding would decide ties
    offsets = np.linspace(-10, 10, 4001) + 1e-4
    shifted = trim.search(offsets - 0.25 * LSB, Trim(lsb_mv=LSB))
    assert np.array_equal(trim.search(offsets, slow), shifted)
    flipped = trim.search(offsets, slow) != trim.search(offsets, Trim(lsb_mv=LSB))
    assert flipped.mean() == pytest.approx(0.25 * LSB * 31 / 20, abs=0.01)


# Timing
def test_cold_start_timeline():
    run = trim.cold_start()
    assert run.strobes == (7, 9, 11, 13, 15)
    assert (run.valid, run.preset_off, run.ready) == (16, 25, 26)


def test_warm_wake_timeline():
    run = trim.warm_wake()
    assert run.strobes == ()
    assert (run.valid, run.preset_off, run.ready) == (0, 10, 11)


def test_code_valid_only_after_the_last_bit():
    assert not trim.valid_after_en_fall(15)
    assert trim.valid_after_en_fall(16)


# Case list
def test_case_list(tmp_path):
    path = tmp_path / "cases.txt"
    assert trim.main(["cases", str(path)]) == 0
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1] == "half_side -1"
    body = [line.split() for line in lines[2:-1]]
    assert lines[-1] == f"end {len(body)}"
    assert len(body) >= 32
    assert all(len(fields) == 17 for fields in body)
    assert {int(fields[4]) for fields in body} == set(range(32))
    # 1/16 LSB above code 16's decision, read low by a 1/16 LSB memory
    assert "249 1 0 0 15 0 1 7 9 11 13 15 16 25 26 10 11" in lines


def test_case_list_needs_a_file():
    with pytest.raises(SystemExit) as stop:
        trim.main(["cases"])
    assert stop.value.code != 0


def test_case_list_unwritable(tmp_path):
    with pytest.raises(OSError):
        trim.main(["cases", str(tmp_path / "missing" / "cases.txt")])
