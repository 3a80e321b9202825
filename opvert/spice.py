"""ngspice runner"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DECKS = Path(__file__).parent / "decks"

ERROR_PATTERN = re.compile(
    r"\berror\b|could not find|singular matrix|timestep too small|no convergence"
    r"|gmin stepping failed|source stepping failed|iteration limit reached",
    re.IGNORECASE,
)
TEMPERATURE_PATTERN = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM = (\S+)")
PLACEHOLDER_PATTERN = re.compile(r"@[A-Z_]+@")


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


class MissingOutput(SimulationError):
    """An output file that the deck should have written is absent."""


class UnparsedLine(SimulationError):
    """A line of ngspice output could not be read."""


def render(template_name, values):
    text = (DECKS / template_name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = PLACEHOLDER_PATTERN.findall(text)
    if left:
        raise ValueError(f"deck {template_name} has unfilled placeholders: {', '.join(sorted(set(left)))}")
    return text


@dataclass
class NgspiceRun:
    returncode: int
    output: str
    errors: str
    log: Path

    def error_lines(self):
        lines = self.output.splitlines() + self.errors.splitlines()
        return [line.strip() for line in lines if ERROR_PATTERN.search(line)]

    def check(self):
        if self.returncode != 0:
            raise SimulationError(f"ngspice exited with code {self.returncode}; see {self.log}")
        found = self.error_lines()
        if found:
            raise SimulationError(f"ngspice reported an error ({found[0]}); see {self.log}")


def run_ngspice(deck_text, run_dir, name):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    err = run_dir / f"{name}.err"
    deck.write_text(deck_text)

    # keep standard error apart, because its lines arrive out of order with buffered output
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output, open(err, "w") as errors:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                stdout=output, stderr=errors, stdin=subprocess.DEVNULL,
            )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    return NgspiceRun(result.returncode, log.read_text(errors="replace"), err.read_text(errors="replace"), log)


def simulated_temperatures(log_text):
    temperatures = []
    for match in TEMPERATURE_PATTERN.finditer(log_text):
        try:
            temperatures.append(float(match.group(1)))
        except ValueError:
            raise UnparsedLine(f"unreadable simulated temperature: {match.group(0)}") from None
    return temperatures


def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MissingOutput(f"ngspice wrote no {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise UnparsedLine(f"{path} is empty")

    # check the header against the requested vectors
    header = lines[0].split()
    expected = ["v-sweep"] + [column.lower() for column in columns]
    if [name.lower() for name in header] != expected:
        raise UnparsedLine(f"{path} line 1: header {' '.join(header)} is not {' '.join(expected)}")

    # read every row, refusing anything that is not a full row of numbers
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise UnparsedLine(f"{path} line {number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise UnparsedLine(f"{path} line {number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise UnparsedLine(f"{path} holds a header and no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise UnparsedLine(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(["sweep"] + list(columns))}
