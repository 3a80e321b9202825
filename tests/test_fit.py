"""Temperature fit against known coefficients"""

import math

import pytest

from opvert.devices import fit

FIT_TEMPERATURES = [-40, -15, 0, 25, 55, 85, 100, 125]
P300, A1, A2 = 0.6, 0.18, 0.04


def by_hand(celsius, p300, a1, a2):
    kelvin = celsius + 273.15
    return p300 + a1 * math.log(300.0 / kelvin) + a2 * (1 - kelvin / 300.0)


def test_fit_recovers_coefficients():
    values = [by_hand(t, P300, A1, A2) for t in FIT_TEMPERATURES]
    result = fit.fit(FIT_TEMPERATURES, values)
    assert result.p300 == pytest.approx(P300, abs=1e-9)
    assert result.a1 == pytest.approx(A1, abs=1e-9)
    assert result.a2 == pytest.approx(A2, abs=1e-9)
    assert result.points == len(FIT_TEMPERATURES)


def test_evaluate_at_300k_is_p300():
    result = fit.fit(FIT_TEMPERATURES, [by_hand(t, P300, A1, A2) for t in FIT_TEMPERATURES])
    assert float(fit.evaluate(result, 26.85)) == pytest.approx(P300, abs=1e-12)


def test_evaluate_tells_a1_from_a2():
    result = fit.fit(FIT_TEMPERATURES, [by_hand(t, P300, A1, A2) for t in FIT_TEMPERATURES])

    # at 125 C the swapped form is about 6 mV away from the right one
    right = by_hand(125, P300, A1, A2)
    swapped = by_hand(125, P300, A2, A1)
    assert abs(right - swapped) > 5e-3
    assert float(fit.evaluate(result, 125)) == pytest.approx(right, abs=1e-9)


def inverse_3x3(m):
    # adjugate over determinant
    cofactor = [[(m[(r + 1) % 3][(c + 1) % 3] * m[(r + 2) % 3][(c + 2) % 3]
                  - m[(r + 1) % 3][(c + 2) % 3] * m[(r + 2) % 3][(c + 1) % 3]) for c in range(3)]
                for r in range(3)]
    determinant = sum(m[0][c] * cofactor[0][c] for c in range(3))
    return [[cofactor[c][r] / determinant for c in range(3)] for r in range(3)]


def test_standard_errors_by_normal_equations():
    celsius = [-40, 0, 25, 85, 125]
    noise = [1e-3, -2e-3, 5e-4, 1.5e-3, -1e-3]
    values = [by_hand(t, P300, A1, A2) + n for t, n in zip(celsius, noise)]

    # build the normal equations by explicit sums
    rows = [[1.0, math.log(300.0 / (t + 273.15)), 1 - (t + 273.15) / 300.0] for t in celsius]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * y for row, y in zip(rows, values)) for i in range(3)]
    inverse = inverse_3x3(normal)
    solution = [sum(inverse[i][j] * right[j] for j in range(3)) for i in range(3)]

    # residual variance over n - 3 degrees of freedom
    residual = [y - sum(c * x for c, x in zip(solution, row)) for row, y in zip(rows, values)]
    variance = sum(r * r for r in residual) / (len(celsius) - 3)
    errors = [math.sqrt(variance * inverse[i][i]) for i in range(3)]

    result = fit.fit(celsius, values)
    assert [result.p300, result.a1, result.a2] == pytest.approx(solution, rel=1e-6)
    assert [result.p300_se, result.a1_se, result.a2_se] == pytest.approx(errors, rel=1e-6)


def test_fewer_than_four_points_raise():
    celsius = [-40, 25, 125]
    with pytest.raises(ValueError):
        fit.fit(celsius, [by_hand(t, P300, A1, A2) for t in celsius])


def test_standard_error_of_a_three_point_line_by_hand():
    print("standard errors of a straight line through three points, against a hand calculation")

    # x = 0, 1, 2 and y = 0, 1, 3 give y = -1/6 + 1.5 x with residuals 1/6, -1/3, 1/6,
    # so s^2 = (1/6) / (3 - 2), Sxx = 2, se(slope) = sqrt(s^2 / Sxx) = sqrt(1/12)
    # and se(intercept) = sqrt(s^2 (1/3 + 1/2)) = sqrt(5/36)
    matrix = [[1.0, 0.0], [1.0, 1.0], [1.0, 2.0]]
    solution, errors = fit.least_squares(matrix, [0.0, 1.0, 3.0])
    assert list(solution) == pytest.approx([-1 / 6, 1.5], abs=1e-12)
    assert errors[1] == pytest.approx(math.sqrt(1 / 12), rel=1e-9)
    assert errors[0] == pytest.approx(math.sqrt(5 / 36), rel=1e-9)


def test_least_squares_refuses_no_degree_of_freedom():
    print("two points for two coefficients leave no residual, so no standard error")
    with pytest.raises(ValueError, match="no degree of freedom"):
        fit.least_squares([[1.0, 0.0], [1.0, 1.0]], [0.0, 1.0])


def test_least_squares_refuses_a_rank_deficient_basis():
    print("two equal columns determine one coefficient, not two")
    with pytest.raises(ValueError, match="determine 1 of 2"):
        fit.least_squares([[1.0, 1.0], [2.0, 2.0], [3.0, 3.0]], [1.0, 2.0, 3.0])
