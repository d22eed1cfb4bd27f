import math

import pytest

from pnoise import MeasurementError, TrimError, interior_minimum, trim_search


class Table:
    def __init__(self, values):
        self.values = values
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.values[code]


def search(values):
    table = Table(values)
    code, seen = trim_search(table)
    assert table.calls[:2] == [0, 7]
    assert len(table.calls) == len(set(table.calls))
    assert seen == {c: values[c] for c in table.calls}
    return code, table


def test_crossing_between_3_and_4_nearer_3():
    code, table = search([-40e6, -30e6, -20e6, -5e6, 12e6, 25e6, 38e6, 50e6])
    assert code == 3
    assert sorted(table.calls) == [0, 3, 4, 5, 7]


def test_crossing_between_3_and_4_nearer_4():
    code, _ = search([-40e6, -30e6, -20e6, -12e6, 5e6, 25e6, 38e6, 50e6])
    assert code == 4


def test_falling_sensitivity():
    code, _ = search([50e6, 38e6, 25e6, 12e6, -5e6, -20e6, -30e6, -40e6])
    assert code == 4


@pytest.mark.parametrize("edge", range(7))
def test_every_bracket(edge):
    values = [(c - edge - 0.3) * 10e6 for c in range(8)]
    code, table = search(values)
    assert code == edge
    assert len(table.calls) <= 5


def test_all_positive_names_the_nearer_end():
    with pytest.raises(TrimError, match="code 0 is the nearer end") as caught:
        search([5e6, 8e6, 11e6, 14e6, 17e6, 20e6, 23e6, 26e6])
    assert caught.value.nearer == 0
    with pytest.raises(TrimError, match="code 7 is the nearer end"):
        search([26e6, 23e6, 20e6, 17e6, 14e6, 11e6, 8e6, 5e6])


def test_all_negative_names_the_nearer_end():
    table = Table([-26e6, -23e6, -20e6, -17e6, -14e6, -11e6, -8e6, -5e6])
    with pytest.raises(TrimError, match="code 7 is the nearer end") as caught:
        trim_search(table)
    assert table.calls == [0, 7]
    assert caught.value.values == {0: -26e6, 7: -5e6}


def test_zero_at_an_end_is_refused():
    with pytest.raises(TrimError, match="code 0 is the nearer end"):
        search([0.0, 3e6, 6e6, 9e6, 12e6, 15e6, 18e6, 21e6])


def test_garbled_values():
    with pytest.raises(MeasurementError, match="trim code 3 sensitivity: None is not a number"):
        trim_search(Table([-40e6, -30e6, -20e6, None, 12e6, 25e6, 38e6, 50e6]))
    with pytest.raises(MeasurementError, match="trim code 7 sensitivity: nan is not finite"):
        trim_search(Table([-40e6, -30e6, -20e6, -5e6, 12e6, 25e6, 38e6, math.nan]))
    with pytest.raises(MeasurementError, match="trim code 0 sensitivity: '-4e7' is not a number"):
        trim_search(Table(["-4e7", -30e6, -20e6, -5e6, 12e6, 25e6, 38e6, 50e6]))


def test_interior_minimum_of_one_signed_sensitivity():
    # |K| = 2 (code - 4.3)^2 + 30 MHz/V keeps one sign, and its minimum lies between 4 and 5
    values = {code: -(2e6 * (code - 4.3) ** 2 + 30e6) for code in range(8)}
    assert interior_minimum(values, spread=1e5) == 4
    flipped = {code: -value for code, value in values.items()}
    assert interior_minimum(flipped, spread=1e5) == 4


def test_interior_minimum_refuses_a_monotonic_sensitivity():
    values = {code: -(800e6 - 7e6 * code) for code in range(8)}
    with pytest.raises(TrimError) as error:
        interior_minimum(values, spread=1e5)
    assert error.value.nearer == 7


def test_interior_minimum_refuses_codes_it_cannot_rank():
    # band 1 of the first cut: about 7 MHz/V a code against some 80 MHz/V of admitted scatter
    values = {code: -(2e6 * (code - 4.3) ** 2 + 30e6) for code in range(8)}
    with pytest.raises(TrimError, match="cannot be ranked"):
        interior_minimum(values, spread=80e6)


def test_interior_minimum_needs_every_code():
    values = {code: 1e6 * code for code in range(7)}
    with pytest.raises(TrimError, match="no sensitivity"):
        interior_minimum(values, spread=0)


def test_interior_minimum_refuses_one_outlier_on_a_flat_sensitivity():
    # a flat -815 MHz/V with one code read low after a large trim step, as in an unsettled window
    values = {code: -815e6 for code in range(8)}
    values[4] = -627e6
    with pytest.raises(TrimError, match="residual"):
        interior_minimum(values, spread=1e5)
