"""ngspice runner"""

import math
import os
import re
import shutil
import signal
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
NOT_AN_ERROR = re.compile(r"^\s*Truncation error correction:\s*$")
TEMPERATURE_PATTERN = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM = (\S+)")
PLACEHOLDER_PATTERN = re.compile(r"@[A-Z_]+@")
COMPATIBILITY_PATTERN = re.compile(r"^Note: Compatibility modes selected: (.+?)\s*$", re.MULTILINE)
KIT_COMPATIBILITY = "hs a"
START_UP = """* opvert ngspice start-up
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

OPTIONS_MARKER = "opvert options"
OPTIONS_HEADER = "* Current simulation options *"
OPTION_LINE = re.compile(r"^(\w+)\s*(?:\([^)]*\))?\s*=\s*(\S*)$")
METHOD_LINE = re.compile(r"^Integration Method\s*=\s*(\S*)$")
SOLVER_HEADER = "Matrix solver:"
METHODS = {"gear": "GEAR", "trap": "TRAPEZOIDAL"}
SOLVERS = {"klu": "KLU"}
NUMERIC_OPTIONS = {
    "reltol": "g", "abstol": "g", "vntol": "g", "chgtol": "g", "gmin": "g",
    "trtol": "f", "itl1": "d", "itl2": "d", "itl4": "d",
}
RELATIVE_TOLERANCE = 1e-9
TOOLS = ("stdbuf", "ngspice")


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


class MissingOutput(SimulationError):
    """An output file that the deck should have written is absent."""


class UnparsedLine(SimulationError):
    """A line of ngspice output could not be read."""


class MissingOptions(SimulationError):
    """ngspice printed no block of the options in force."""


class OptionMismatch(SimulationError):
    """ngspice ran with an option value other than the one asked."""


class StartUpMismatch(SimulationError):
    """ngspice did not run in the kit's compatibility mode."""


class UnverifiableOption(SimulationError):
    """An option that the read-back of the options in force cannot confirm."""


def exit_status(returncode):
    if returncode >= 0:
        return f"exited with code {returncode}"
    try:
        name = signal.Signals(-returncode).name
    except ValueError:
        return f"was killed by signal {-returncode}"
    return f"was killed by signal {name} ({-returncode})"


def require_tools(env, error=SimulationError):
    # Look each tool up on the PATH that the process will get, before starting it. A missing
    # ngspice shows only as stdbuf's exit code 127, which can come before or after the first write.
    path = env.get("PATH", os.defpath)
    for tool in TOOLS:
        if shutil.which(tool, path=path) is None:
            raise error(f"{tool} is not on PATH")


def fill(text, values, name, error=ValueError):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = PLACEHOLDER_PATTERN.findall(text)
    if left:
        raise error(f"{name} has unfilled placeholders: {', '.join(sorted(set(left)))}")
    return text


def render(template_name, values):
    return fill((DECKS / template_name).read_text(), values, f"deck {template_name}")


@dataclass
class NgspiceRun:
    returncode: int
    output: str
    errors: str
    log: Path

    def error_lines(self):
        # pass over the heading of ngspice's option block, which names the word error
        lines = self.output.splitlines() + self.errors.splitlines()
        return [line.strip() for line in lines if ERROR_PATTERN.search(line) and not NOT_AN_ERROR.match(line)]

    def check(self):
        if self.returncode != 0:
            raise SimulationError(f"ngspice {exit_status(self.returncode)}; see {self.log}")
        found = self.error_lines()
        if found:
            raise SimulationError(f"ngspice reported an error ({found[0]}); see {self.log}")


def run_ngspice(deck_text, run_dir, name, on_line=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    err = run_dir / f"{name}.err"
    deck.write_text(deck_text)

    # Give ngspice the run folder's own start-up file, so a run inherits none from its caller.
    # The kit's models need the hsa compatibility mode, which signoff sets in its own file too.
    (run_dir / ".spiceinit").write_text(START_UP)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(run_dir.resolve()))
    require_tools(env)

    # run ngspice line-buffered through stdbuf, because piped output is otherwise held back
    # in 4 KB blocks. Standard error is kept apart, because its lines arrive out of order.
    command = ["stdbuf", "-oL", "ngspice", "-b", deck.name]
    with open(log, "wb") as output, open(err, "w") as errors:
        try:
            process = subprocess.Popen(command, cwd=run_dir, env=env, stdout=subprocess.PIPE,
                                       stderr=errors, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SimulationError("stdbuf is not on PATH") from None

        # copy each line to the log as it arrives
        try:
            with process.stdout:
                for raw in process.stdout:
                    output.write(raw)
                    if on_line is not None:
                        on_line(raw.decode(errors="replace").rstrip("\r\n"))
        except BaseException:
            process.kill()
            process.wait()
            raise
        returncode = process.wait()

    # stdbuf exits with 127 when it cannot start ngspice
    errors_text = err.read_text(errors="replace")
    if returncode == 127 and log.stat().st_size == 0:
        raise SimulationError(f"ngspice could not be started ({errors_text.strip()})")
    return NgspiceRun(returncode, log.read_text(errors="replace"), errors_text, log)


def simulated_temperatures(log_text):
    temperatures = []
    for match in TEMPERATURE_PATTERN.finditer(log_text):
        try:
            temperatures.append(float(match.group(1)))
        except ValueError:
            raise UnparsedLine(f"unreadable simulated temperature: {match.group(0)}") from None
    return temperatures


def expected_options(options):
    expected = {}
    for token in options.split():
        name, _, value = token.lower().partition("=")
        if name in expected:
            raise UnverifiableOption(f"option {name} is given twice")

        # solver and integration method
        if name in SOLVERS and not value:
            expected["solver"] = SOLVERS[name]
            continue
        if name == "method":
            if value not in METHODS:
                raise UnverifiableOption(f"option '{token}' names no method of {', '.join(METHODS)}")
            expected[name] = METHODS[value]
            continue

        # tolerances and iteration limits, each as ngspice will print it
        if name not in NUMERIC_OPTIONS:
            raise UnverifiableOption(f"option '{token}' is not one that the read-back can verify")
        expected[name] = printable_number(token, name, value)
    return expected


def printable_number(token, name, value):
    form = NUMERIC_OPTIONS[name]
    if form == "d":
        if not value.isdigit():
            raise UnverifiableOption(f"option '{token}' needs a whole number")
        return int(value)
    try:
        number = float(value)
    except ValueError:
        raise UnverifiableOption(f"option '{token}' needs a number") from None
    if not math.isfinite(number):
        raise UnverifiableOption(f"option '{token}' needs a finite number")

    # refuse a value that ngspice's printed form would round off
    printed = format(number, form)
    if not same_number(float(printed), number):
        raise UnverifiableOption(
            f"option '{token}' is printed by ngspice as {printed}, so the read-back cannot confirm it")
    return number


def same_number(found, asked):
    return math.isclose(found, asked, rel_tol=RELATIVE_TOLERANCE, abs_tol=0.0)


def options_block(log_text):
    lines = [line.strip() for line in log_text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line == OPTIONS_MARKER]
    if len(starts) != 1:
        raise MissingOptions(
            f"ngspice printed {len(starts)} option blocks under '{OPTIONS_MARKER}', expected 1")

    # take the block up to the next marker of the deck
    block = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("opvert "):
            break
        block.append(line)
    if OPTIONS_HEADER not in block:
        raise MissingOptions(f"no '{OPTIONS_HEADER}' block follows '{OPTIONS_MARKER}'")
    return block


def read_options(log_text):
    block = options_block(log_text)
    found = {}

    # read the method, the solver and every numeric line
    for index, line in enumerate(block):
        method = METHOD_LINE.match(line)
        option = OPTION_LINE.match(line)
        if method:
            name, value = "method", method.group(1)
        elif line == SOLVER_HEADER:
            following = [text for text in block[index + 1:] if text]
            name, value = "solver", following[0] if following else ""
        elif option and option.group(1) in NUMERIC_OPTIONS:
            name, value = option.group(1), printed_number(line, option.group(1), option.group(2))
        else:
            continue
        if name in found:
            raise UnparsedLine(f"the option block prints {name} twice")
        found[name] = value

    # refuse a block that lacks or garbles a line the check needs
    for name in ("method", "solver", *NUMERIC_OPTIONS):
        if name not in found:
            raise UnparsedLine(f"the option block has no readable {name} line")
    if not found["method"].isalpha():
        raise UnparsedLine(f"the option block's integration method '{found['method']}' is not a name")
    if not found["solver"] or "=" in found["solver"] or found["solver"].endswith(":"):
        raise UnparsedLine(f"the option block names no matrix solver under '{SOLVER_HEADER}'")
    return found


def printed_number(line, name, text):
    try:
        return int(text) if NUMERIC_OPTIONS[name] == "d" else float(text)
    except ValueError:
        raise UnparsedLine(f"the option block's line '{line}' holds no number") from None


def verify_options(options, log_text, log=None):
    expected = expected_options(options)
    found = read_options(log_text)
    for name, asked in expected.items():
        if isinstance(asked, str):
            matches = found[name] == asked
        else:
            matches = same_number(found[name], asked)
        if not matches:
            where = f"; see {log}" if log else ""
            raise OptionMismatch(f"ngspice ran with {name} {found[name]}, not the {asked} asked{where}")
    return found


def verify_start_up(log_text, log=None):
    modes = COMPATIBILITY_PATTERN.findall(log_text)
    if modes != [KIT_COMPATIBILITY]:
        where = f"; see {log}" if log else ""
        found = ", ".join(modes) if modes else "no compatibility mode"
        raise StartUpMismatch(f"ngspice reported {found}, not the kit's {KIT_COMPATIBILITY}{where}")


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
