"""OpenSTA delay calculation"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "dcalc.tcl"
TOP = "dcalc_top"
INSTANCE = "u1"
VERILOG = "dcalc.v"
POINTS = "points.txt"
RUN = "run.tcl"
LOG = "dcalc.log"
TIMEOUT_S = 120
EDGES = {"^": "rise", "v": "fall"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
KEY = re.compile(r'[^\s{}"\\]+')
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?i:inf|infinity|nan)"
FORMS = {
    "point": r"opvert point (\S+)",
    "done": r"opvert done",
    "library": r"Library: (\S+)",
    "cell": r"Cell: (\S+)",
    "sense": r"Arc sense: \S+",
    "type": r"Arc type: \S.*",
    "edge": r"(\S+) ([\^v]) -> (\S+) ([\^v])",
    "conditions": rf"P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})",
    "slew axis": rf"------- input_net_transition = ({NUMBER})",
    "load axis": rf"\|       total_output_net_capacitance = ({NUMBER})",
    "columns": rf"\|(?:\s+(?:{NUMBER}))+",
    "rule": r"v\s+-+",
    "row": rf"(?:{NUMBER}) \|(?:\s+(?:{NUMBER}))+",
    "table value": rf"Table value = ({NUMBER})",
    "scale": rf"PVT scale factor = ({NUMBER})",
    "delay": rf"Delay = ({NUMBER})",
    "slew": rf"Slew = ({NUMBER})",
    "driver slew": rf"Driver waveform slew = ({NUMBER})",
    "separator": r"\.+",
    "blank": r"",
}
NAMED_FORMS = ("point", "done", "library", "cell", "sense", "type", "edge", "separator", "blank")
TABLE_FORMS = ("columns", "row")
HEADER_FORMS = ("library", "cell", "sense", "type")
KEPT_FORMS = ("conditions", "delay", "slew")


class StaError(RuntimeError):
    """OpenSTA failed or its report could not be read."""


class StaRunError(StaError):
    """sta is missing, failed, ran too long or stopped before the end of the script."""


class BadRequest(StaError):
    """A cell, pin, Liberty file or point that cannot be asked of OpenSTA."""


class UnparsedLine(StaError):
    """A line of OpenSTA output is not a known form or is out of place."""


class NotFinite(StaError):
    """A reported number is not finite."""


class MissingConditions(StaError):
    """An edge block has no P V T line."""


class MissingDelay(StaError):
    """An edge block has no Delay line."""


class MissingSlew(StaError):
    """An edge block has no Slew line."""


class NoEdge(StaError):
    """A point reports no edge."""


class RepeatedEdge(StaError):
    """One point reports the same edge twice."""


class RepeatedPoint(StaError):
    """The report holds the same point twice."""


class Unfinished(StaError):
    """The report ends without the opvert done line."""


class MissingPoint(StaError):
    """The report and the requests hold different points."""


class WrongArc(StaError):
    """A reported edge runs between pins other than the requested ones."""


@dataclass(frozen=True)
class Request:
    key: str
    related_pin: str
    pin: str
    slew_ns: float
    load_pf: float


@dataclass(frozen=True)
class Edge:
    delay_ns: float
    slew_ns: float
    process: float
    voltage: float
    temperature: float
    library: str
    cell: str


def verilog_text(cell, inputs, output):
    ports = [*inputs, output]
    connections = ", ".join(f".{port}({port})" for port in ports)
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {output};", "", f"  {cell} {INSTANCE} ({connections});", "endmodule"]
    return "\n".join(lines) + "\n"


def tcl_word(text):
    if re.search(r"[{}\\\n]", text):
        raise BadRequest(f"'{text}' cannot be written as a braced Tcl word")
    return "{" + text + "}"


def run_script(liberty_files):
    files = " ".join(tcl_word(str(path)) for path in liberty_files)
    lines = [
        "# Delay calculation run",
        f"set liberty_files [list {files}]",
        f"set verilog_file {VERILOG}",
        f"set top {TOP}",
        f"set points_file {POINTS}",
        f"source {tcl_word(str(SCRIPT))}",
    ]
    return "\n".join(lines) + "\n"


def points_text(requests):
    lines = []
    for request in requests:
        slew, load = float(request.slew_ns), float(request.load_pf)
        lines.append(f"{request.key} {request.related_pin} {request.pin} {slew!r} {load!r}")
    return "\n".join(lines) + "\n"


def check_requests(liberty_files, cell, inputs, output, requests):
    # check names before they reach Verilog or Tcl
    names = [cell, *inputs, output]
    for name in names:
        if not NAME.fullmatch(name):
            raise BadRequest(f"'{name}' is not a plain Verilog name")
    if len(set(names)) != len(names):
        raise BadRequest(f"the cell and its pins {names} repeat a name")
    for path in liberty_files:
        if not Path(path).is_file():
            raise BadRequest(f"Liberty file {path} does not exist")
    if not SCRIPT.is_file():
        raise BadRequest(f"{SCRIPT} does not exist")

    # check every point
    if not requests:
        raise BadRequest("no point is requested")
    keys = set()
    for request in requests:
        if not KEY.fullmatch(request.key):
            raise BadRequest(f"point key '{request.key}' holds a blank, a brace, a quote or a backslash")
        if request.key in keys:
            raise BadRequest(f"point key {request.key} is requested twice")
        keys.add(request.key)
        if request.related_pin not in inputs or request.pin != output:
            raise BadRequest(f"point {request.key} asks for {request.related_pin} to {request.pin}, "
                             f"not an input of {cell} to {output}")
        for value in (request.slew_ns, request.load_pf):
            if not math.isfinite(float(value)) or float(value) < 0:
                raise BadRequest(f"point {request.key} has slew {request.slew_ns} ns and load {request.load_pf} pF")


def run_dcalc(liberty_files, cell, inputs, output, requests, run_dir):
    run_dir = Path(run_dir)
    liberty_files = [Path(path).resolve() for path in liberty_files]
    check_requests(liberty_files, cell, inputs, output, requests)

    # write the netlist, the points and the run script
    (run_dir / VERILOG).write_text(verilog_text(cell, inputs, output))
    (run_dir / POINTS).write_text(points_text(requests))
    (run_dir / RUN).write_text(run_script(liberty_files))

    # run sta and keep its output
    log = run_dir / LOG
    command = ["sta", "-no_init", "-no_splash", "-exit", RUN]
    if shutil.which("sta") is None:
        raise StaRunError(f"sta (OpenSTA) is not on PATH, so {log} was not written")
    try:
        result = subprocess.run(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        said = error.output or b""
        log.write_text(said.decode(errors="replace") if isinstance(said, bytes) else said)
        raise StaRunError(f"sta did not finish within {TIMEOUT_S} s, see {log}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise StaRunError(f"sta exited with code {result.returncode}, see {log}")
    if "opvert done" not in result.stdout.splitlines():
        raise StaRunError(f"{log} has no 'opvert done' line")

    # read the report and name the log in any refusal
    try:
        points = parse_report(result.stdout)
    except StaError as error:
        raise type(error)(f"{log}: {error}") from None

    # check that each point reports its own arc
    if set(points) != {request.key for request in requests}:
        raise MissingPoint(f"{log} reports points {sorted(points)}, "
                           f"not {sorted(request.key for request in requests)}")
    for request in requests:
        for from_pin, _, to_pin, _ in points[request.key]:
            if (from_pin, to_pin) != (request.related_pin, request.pin):
                raise WrongArc(f"{log}: point {request.key} reports {from_pin} to {to_pin}, "
                               f"not {request.related_pin} to {request.pin}")
    return points


def read_line(line, number):
    for form, pattern in FORMS.items():
        match = re.fullmatch(pattern, line)
        if match:
            break
    else:
        raise UnparsedLine(f"line {number} is not a known form: {line!r}")
    if form in NAMED_FORMS:
        return form, match.groups()

    # read the numbers and refuse any that is not finite
    words = line.replace("|", " ").split() if form in TABLE_FORMS else match.groups()
    values = tuple(float(word) for word in words)
    if not all(math.isfinite(value) for value in values):
        raise NotFinite(f"line {number} holds a number that is not finite: {line!r}")
    return form, values


def add_edge(edges, edge, values, key):
    name = f"{edge[0]} {edge[1]} -> {edge[2]} {edge[3]}"
    for form, error in (("conditions", MissingConditions), ("delay", MissingDelay), ("slew", MissingSlew)):
        if form not in values:
            raise error(f"point {key}: edge {name} has no {form} line")
    if edge in edges:
        raise RepeatedEdge(f"point {key} reports edge {name} twice")
    process, voltage, temperature = values["conditions"]
    edges[edge] = Edge(values["delay"][0], values["slew"][0], process, voltage, temperature,
                       values["library"], values["cell"])


def parse_report(text):
    points = {}
    key = edge = None
    header = values = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        form, fields = read_line(line, number)
        if form == "blank":
            continue
        if done:
            raise UnparsedLine(f"line {number} follows opvert done: {line!r}")
        if edge is not None and form in ("point", "done", "edge"):
            raise UnparsedLine(f"line {number} comes before the edge block above ends: {line!r}")

        # start a point, or end the last one
        if form in ("point", "done"):
            if key is not None and not points[key]:
                raise NoEdge(f"point {key} reports no edge")
            if form == "done":
                done = True
                continue
            key = fields[0]
            if key in points:
                raise RepeatedPoint(f"line {number} starts point {key} a second time")
            points[key] = {}
            header = {}
            continue
        if key is None:
            raise UnparsedLine(f"line {number} comes before the first point: {line!r}")

        # keep the library and cell that head an arc
        if form in HEADER_FORMS:
            if edge is not None:
                raise UnparsedLine(f"line {number} lies inside an edge block: {line!r}")
            if fields:
                header[form] = fields[0]
            continue

        # open an edge block
        if form == "edge":
            if "library" not in header or "cell" not in header:
                raise UnparsedLine(f"line {number} names an edge before the library and cell: {line!r}")
            edge = (fields[0], EDGES[fields[1]], fields[2], EDGES[fields[3]])
            values = {"library": header["library"], "cell": header["cell"]}
            continue
        if edge is None:
            raise UnparsedLine(f"line {number} lies outside an edge block: {line!r}")

        # keep the edge's values and close it at the separator
        if form in KEPT_FORMS:
            if form in values:
                raise UnparsedLine(f"line {number} repeats the edge's {form} line: {line!r}")
            values[form] = fields
        elif form == "separator":
            add_edge(points[key], edge, values, key)
            edge = None

    if not done:
        raise Unfinished("the report ends without the opvert done line")
    return points
