"""Temperature fit in the EPFL cryogenic model's form"""

from dataclasses import dataclass

import numpy as np

from opvert.temperature import kelvin

REFERENCE_K = 300.0


@dataclass(frozen=True)
class Fit:
    p300: float
    a1: float
    a2: float
    p300_se: float
    a1_se: float
    a2_se: float
    points: int

    def coefficients(self):
        return {"p300": self.p300, "a1": self.a1, "a2": self.a2,
                "p300_se": self.p300_se, "a1_se": self.a1_se, "a2_se": self.a2_se}


def basis(celsius):
    temperature = kelvin(np.asarray(celsius, dtype=float))
    return np.column_stack([
        np.ones_like(temperature),
        np.log(REFERENCE_K / temperature),
        1 - temperature / REFERENCE_K,
    ])


def fit(celsius, values):
    celsius = np.asarray(celsius, dtype=float)
    values = np.asarray(values, dtype=float)
    if celsius.shape != values.shape or len(values) < 4:
        raise ValueError("the fit needs at least four temperatures, each with one value")
    if not np.all(np.isfinite(values)):
        raise ValueError("the fit was given a value that is not finite")

    # least squares on P300, a1, a2
    try:
        solution, errors = least_squares(basis(celsius), values)
    except ValueError:
        raise ValueError("the temperatures do not determine three coefficients") from None
    return Fit(*(float(v) for v in solution), *(float(e) for e in errors), len(values))


def least_squares(matrix, values):
    matrix = np.asarray(matrix, dtype=float)
    values = np.asarray(values, dtype=float)
    rows, columns = matrix.shape
    if rows <= columns:
        raise ValueError(f"{rows} points leave no degree of freedom for {columns} coefficients")
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < columns:
        raise ValueError(f"the points determine {rank} of {columns} coefficients")

    # standard errors from the residual variance
    residual = values - matrix @ solution
    variance = float(residual @ residual) / (rows - columns)
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    errors = np.sqrt(np.maximum(np.diag(covariance), 0.0))
    return solution, errors


def evaluate(result, celsius):
    temperature = kelvin(np.asarray(celsius, dtype=float))
    return (result.p300
            + result.a1 * np.log(REFERENCE_K / temperature)
            + result.a2 * (1 - temperature / REFERENCE_K))


def condition_number(celsius):
    return float(np.linalg.cond(basis(celsius)))


def basis_correlation(celsius):
    matrix = basis(celsius)
    return float(np.corrcoef(matrix[:, 1], matrix[:, 2])[0, 1])
