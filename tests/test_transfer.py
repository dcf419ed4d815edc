# ============================================================================
# test_transfer.py    Level and linearity figures
# ============================================================================

import math

import numpy as np
import pytest

from ramuf.transfer import FLOOR_DB, TransferError, level_error_db, linearity_error


def test_level_at_ninety_percent():
    assert level_error_db(0.18, 0.2) == pytest.approx(20 * math.log10(0.9))
    assert level_error_db(-0.18, -0.2) == pytest.approx(20 * math.log10(0.9))


def test_level_above_and_below_differ_in_sign():
    assert level_error_db(0.24, 0.2) > 0 > level_error_db(0.16, 0.2)


def test_level_of_wrong_sign_reads_floor():
    assert level_error_db(0.3, -0.2) == FLOOR_DB
    assert level_error_db(-0.3, 0.2) == FLOOR_DB


@pytest.mark.parametrize("response, level", [(math.nan, 0.2), (0.2, math.inf), (0.2, 0.0)])
def test_level_refuses_garbled_input(response, level):
    with pytest.raises(TransferError):
        level_error_db(response, level)


def _bent(knee, extra):
    """Line of slope 20 uA/V with an offset, `extra` more slope beyond -knee."""
    x = np.linspace(-0.5, 0.5, 1001)
    y = 1e-7 + 20e-6 * x + np.where(x < -knee, extra * 20e-6 * (x + knee), 0.0)
    return x, y


def test_straight_line_has_no_error():
    x, y = _bent(0.4, 0.0)
    _, errors = linearity_error(x, y, 0.1, 0.45)
    assert np.max(np.abs(errors)) < 1e-6


def test_known_bend_reads_its_error():
    # beyond the knee at -0.4 the slope rises by 10 %, so at -0.45 y lies 0.1 * 20e-6 * 0.05
    # below the line's 20e-6 * -0.45: -1.11 % of it
    x, y = _bent(0.4, 0.1)
    judged, errors = linearity_error(x, y, 0.1, 0.45)
    worst = np.argmax(np.abs(errors))
    assert judged[worst] == pytest.approx(-0.45, abs=1e-3)
    assert errors[worst] == pytest.approx(-100 * 0.1 * 0.05 / 0.45, rel=1e-3)


def test_bend_on_either_side_is_found():
    x, y = _bent(0.4, 0.1)
    _, forward = linearity_error(x, y, 0.1, 0.45)
    _, mirrored = linearity_error(-x[::-1], -y[::-1] + 2e-7, 0.1, 0.45)
    assert np.max(np.abs(forward)) == pytest.approx(np.max(np.abs(mirrored)), rel=1e-6)


def test_wider_judge_span_sees_more():
    x, y = _bent(0.4, 0.1)
    _, narrow = linearity_error(x, y, 0.1, 0.42)
    _, wide = linearity_error(x, y, 0.1, 0.5)
    assert np.max(np.abs(wide)) > np.max(np.abs(narrow))


def test_fit_takes_only_the_marked_pass():
    x, y = _bent(0.4, 0.0)
    # a second pass stuck 10 % high would tilt a fit over both passes
    both_x = np.concatenate([x, x])
    both_y = np.concatenate([y, 1.1 * y])
    first = np.arange(both_x.size) < x.size
    _, errors = linearity_error(both_x, both_y, 0.1, 0.45, fitted=first)
    assert np.max(np.abs(errors[: errors.size // 2])) < 1e-6
    assert np.min(np.abs(errors[errors.size // 2 :])) > 7.0


def test_too_few_points_to_fit_fail():
    x = np.array([-0.5, 0.3, 0.5])
    with pytest.raises(TransferError):
        linearity_error(x, 2 * x, 0.1, 0.45)


def test_garbled_input_fails():
    x, y = _bent(0.4, 0.0)
    y[10] = np.nan
    with pytest.raises(TransferError):
        linearity_error(x, y, 0.1, 0.45)
    with pytest.raises(TransferError):
        linearity_error(x, y[:-1], 0.1, 0.45)
