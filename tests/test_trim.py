"""Trim code tests"""

import math

import pytest

from anotau.trim import best_code, trim_steps


# Best code

@pytest.mark.parametrize("bank, expected", [
    ({0: 29.4e9, 1: 28.3e9, 2: 27.5e9, 3: 26.6e9}, 1),
    ({0: 29.0e9, 1: 28.4e9, 2: 27.9e9, 3: 27.0e9}, 2),
    ({0: 28.2e9, 1: 27.5e9, 2: 26.9e9}, 0),
    ({0: 30.0e9, 1: 29.1e9, 2: 28.1e9}, 2),
    ({0: 27.7e9, 1: 27.0e9, 2: 26.1e9}, 0),
    ({0: 31.0e9, 1: 30.2e9, 2: 29.3e9, 3: 28.7e9}, 3),
], ids=["above", "below", "first", "last", "all_below", "all_above"])
def test_best_code_nearest(bank, expected):
    assert best_code(bank) == expected


@pytest.mark.parametrize("bank, expected", [
    ({0: 28.5e9, 1: 27.5e9}, 0),
    ({1: 27.5e9, 0: 28.5e9}, 0),
    ({0: 30.0e9, 1: 29.0e9, 2: 28.5e9, 3: 27.5e9}, 2),
    ({3: 27.5e9, 2: 28.5e9, 1: 29.0e9, 0: 30.0e9}, 2),
], ids=["pair", "pair_reversed", "middle", "middle_reversed"])
def test_best_code_tie_goes_low(bank, expected):
    assert best_code(bank) == expected


def test_best_code_other_target():
    bank = {0: 29.4e9, 1: 28.3e9, 2: 27.5e9, 3: 26.6e9}
    assert best_code(bank, target=26.9e9) == 3


@pytest.mark.parametrize("bank", [
    {},
    {0: 28.0e9, 1: math.nan},
    {0: math.inf, 1: 27.0e9},
], ids=["empty", "nan", "inf"])
def test_best_code_rejects_bad_bank(bank):
    with pytest.raises(ValueError):
        best_code(bank)


# Trim steps

@pytest.mark.parametrize("bank, expected", [
    ({0: 30.0e9, 1: 29.4e9, 2: 28.6e9, 3: 27.7e9}, (0.6e9, 0.9e9)),
    ({0: 30.0e9, 1: 29.1e9, 2: 28.4e9, 3: 27.8e9}, (0.6e9, 0.9e9)),
    ({3: 27.7e9, 0: 30.0e9, 2: 28.6e9, 1: 29.4e9}, (0.6e9, 0.9e9)),
], ids=["growing", "shrinking", "unordered"])
def test_trim_steps_monotonic(bank, expected):
    assert trim_steps(bank) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bank, expected", [
    ({0: 29.0e9, 1: 29.3e9, 2: 28.5e9, 3: 27.4e9}, (-0.3e9, 1.1e9)),
    ({0: 30.2e9, 1: 29.1e9, 2: 28.3e9, 3: 28.7e9}, (-0.4e9, 1.1e9)),
], ids=["first_pair", "last_pair"])
def test_trim_steps_inverted_pair(bank, expected):
    assert trim_steps(bank) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bank", [
    {},
    {0: 28.0e9},
    {0: 29.0e9, 2: 28.0e9},
    {1: 29.0e9, 2: 28.0e9},
    {0: 29.0e9, 1: math.nan},
], ids=["empty", "single", "gap", "no_zero", "nan"])
def test_trim_steps_rejects_bad_bank(bank):
    with pytest.raises(ValueError):
        trim_steps(bank)
