# ------------------------------------------------------------------------------------------
# test_isi.py   known-answer tests of the post-cursor fit
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from lifelinerx import isi, pattern


def synthetic(cursor, posts, offset=0.0, first=8, count=200):
    sent = pattern.prbs(7, first + count)
    symbols = 2.0 * sent - 1.0
    values = []
    for index in range(count):
        bit = first + index
        values.append(offset + cursor * symbols[bit]
                      + sum(h * symbols[bit - 1 - k] for k, h in enumerate(posts)))
    return np.array(values), sent, first


def test_fit_recovers_cursor_and_posts():
    values, sent, first = synthetic(6.0, [2.5, -0.8, 0.3], offset=0.4)
    found = isi.fit(values, sent, first)
    assert found["cursor"] == pytest.approx(6.0, abs=1e-9)
    assert found["post"] == pytest.approx([2.5, -0.8, 0.3], abs=1e-9)
    assert found["offset"] == pytest.approx(0.4, abs=1e-9)


def test_fit_keeps_sign_of_inverted_data():
    values, sent, first = synthetic(6.0, [2.5, 0.0, 0.0])
    found = isi.fit(-values, sent, first)
    assert found["cursor"] == pytest.approx(-6.0, abs=1e-9)
    assert found["post"][0] == pytest.approx(-2.5, abs=1e-9)


def test_equalised_margin_known_answer():
    values, sent, first = synthetic(6.0, [2.5, 1.0])
    assert isi.equalised_margin(values, sent, first, []) == pytest.approx(2.5)
    assert isi.equalised_margin(values, sent, first, [2.5, 1.0]) == pytest.approx(6.0)
    assert isi.equalised_margin(values, sent, first, [5.0, 2.0]) == pytest.approx(2.5)


def test_missing_edge_gives_no_margin():
    values, sent, first = synthetic(6.0, [1.0])
    values[5] = np.nan
    assert isi.equalised_margin(values, sent, first, [1.0]) == float("-inf")
    found = isi.fit(values, sent, first)
    assert found["cursor"] == pytest.approx(6.0, abs=1e-9)


def test_fit_rejects_short_or_early_input():
    values, sent, first = synthetic(6.0, [1.0])
    with pytest.raises(isi.FitError):
        isi.fit(values, sent, 1)
    with pytest.raises(isi.FitError):
        isi.fit(values[:5], sent, first)


def test_fit_with_a_pre_cursor():
    sent = pattern.prbs(7, 140)
    symbols = 2.0 * sent - 1.0
    first = 8
    values = np.array([5.0 * symbols[n] + 1.2 * symbols[n - 1] - 0.7 * symbols[n + 1]
                       for n in range(first, 139)])
    found = isi.fit(values, sent, first, pre=1)
    assert found["cursor"] == pytest.approx(5.0, abs=1e-9)
    assert found["post"][0] == pytest.approx(1.2, abs=1e-9)
    assert found["pre"] == pytest.approx([-0.7], abs=1e-9)
    with pytest.raises(isi.FitError):
        isi.fit(np.zeros(140 - first), sent, first, pre=1)
