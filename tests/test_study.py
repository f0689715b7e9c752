# ==================================================================
# test_study.py  Analytic gain, largest load and IF sign
# ==================================================================
import pytest

from pangem import study
from pangem.study import StudyError


def test_analytic_gain_by_hand():
    # Gm = 22.9 mS / (1 + 22.9 mS x 10.1 ohm) = 18.60 mS; (2/pi) x 18.60 mS x 623 ohm x 0.9228 = 6.807
    assert study.analytic_gain_db(0.0229, 10.1, 623.0, 0.9228) == pytest.approx(16.66, abs=0.01)


def test_largest_load_by_hand():
    # 2 x (1.8 - 0.364 - 0.117) V / 3.125 mA
    assert study.largest_load(1.8, 0.364, 0.117, 3.125e-3) == pytest.approx(844.2, abs=0.1)


@pytest.mark.parametrize("fft, passes", [(13.0, True), (13.0 - 6.02, False), (13.0 + 6.02, False),
                                         (16.0 - 5.01, False), (16.0 + 0.51, False)])
def test_the_window_fails_a_gain_halved_or_doubled(fft, passes):
    assert study.in_window(fft, 16.0)[0] is passes


@pytest.mark.parametrize("zero, quarter, expected", [(10.0, 100.0, 1),    # normal
                                                     (10.0, -80.0, -1),   # RF and LO swapped
                                                     (170.0, -100.0, 1)])  # LO inverted, wrapped
def test_the_sign_of_the_if_offset(zero, quarter, expected):
    assert study.sign(zero, quarter) == expected


def test_a_missing_phase_fails():
    with pytest.raises(StudyError, match="missing"):
        study.sign(None, 90.0)


def test_an_undecided_step_fails():
    with pytest.raises(StudyError, match="neither"):
        study.sign(0.0, 45.0)


def test_bad_operating_points_fail():
    with pytest.raises(StudyError):
        study.analytic_gain_db(0.02, 10.0, 600.0, 0.0)
    with pytest.raises(StudyError):
        study.largest_load(1.8, 0.3, 0.1, 0.0)
