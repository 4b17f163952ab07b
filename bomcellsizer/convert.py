"""Hand figure of the stage's average supply current while converting, against the convert bench.

The hand figure is the mean of the DC supply at IIN = 0 and at full scale, both operating points of
the bench's own circuit, plus C dV f (design review DR24). C dV is the charge that the gate lines
and the MIM capacitors move between the two points, and each of them draws it from VDD once a
period, on the edge where its driver pulls from VDD.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from bomcellsizer import budget, design, evaluate, railshift, spice

BLOCK = "adc_stage"
BENCH = "convert"
FIGURE = "supply_avg_ua"
POINTS = {"low": 0.0, "high": 4e-6}
IREF_A = 4e-6
PERIOD_S = 8e-6
AGREEMENT = 1.4
POINT_MATCH_A = 1e-9
# Lines moving less than this share of the total charge share one row of the record.
SHOWN_SHARE = 0.01

MODELS = {model: kind for kind, model in design.MODEL.items()}
# PSP operating-point capacitances from the gate to each other terminal, intrinsic and overlap
TERMINALS = {"source": ("cgs", "cgsol"), "drain": ("cgd", "cgdol"), "body": ("cgb", "lp_cgbov")}
QUANTITIES = tuple(name for pair in TERMINALS.values() for name in pair)
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
INSTANCE = re.compile(rf"^\s*xdut\s+(.*?)\s+{BLOCK}\s*$", re.IGNORECASE | re.MULTILINE)


class ConvertError(ValueError):
    """A netlist, operating point or run from which the comparison cannot be made."""


# Netlist

@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def terminal(self, name: str) -> str:
        return getattr(self, name)


@dataclass(frozen=True)
class Stage:
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    capacitors: tuple[design.Device, ...]

    def nets(self) -> list[str]:
        found = dict.fromkeys(self.ports)
        for transistor in self.transistors:
            found.update(dict.fromkeys((transistor.drain, transistor.gate, transistor.source,
                                        transistor.body)))
        for capacitor in self.capacitors:
            found.update(dict.fromkeys((capacitor.d, capacitor.s)))
        return list(found)


def _net(name: str, where: str) -> str:
    if not NET.fullmatch(name):
        raise ConvertError(f"{where}: net {name!r} is not a plain name")
    return name.upper()


def _parameters(fields: list[str], where: str) -> dict[str, str]:
    parameters = {}
    for field in fields:
        if "=" not in field:
            raise ConvertError(f"{where}: {field!r} is no parameter")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    if parameters.get("m", "1") != "1":
        raise ConvertError(f"{where}: m={parameters['m']}, which is not read")
    return parameters


def _micrometres(parameters: dict[str, str], key: str, where: str) -> float:
    if key not in parameters:
        raise ConvertError(f"{where}: no {key}")
    try:
        return railshift.micrometres(parameters[key], where)
    except railshift.RailError as error:
        raise ConvertError(str(error)) from None


def read_stage(text: str, source: str) -> Stage:
    """The transistors and MIM capacitors of the stage's subcircuit; any other element fails."""
    ports = None
    transistors = []
    capacitors = []
    for number, line in spice.joined_lines(text):
        where = f"{source}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if ports is None:
            if head == ".subckt" and len(fields) > 1 and fields[1].lower() == BLOCK:
                ports = tuple(_net(port, where) for port in fields[2:])
            continue
        if head == ".ends":
            break

        if head.startswith("x") and len(fields) >= 6 and fields[5] in MODELS:
            _parameters(fields[6:], where)
            transistors.append(Transistor(fields[0], fields[5],
                                          *(_net(net, where) for net in fields[1:5])))
            continue
        if head.startswith("x") and len(fields) >= 4 and fields[3] == "cap_cmim":
            parameters = _parameters(fields[4:], where)
            capacitors.append(design.Device(
                fields[0], "cmim", _net(fields[1], where), "", _net(fields[2], where), "",
                _micrometres(parameters, "w", where), _micrometres(parameters, "l", where), ""))
            continue
        raise ConvertError(f"{where}: cannot read {line.strip()!r}")
    else:
        raise ConvertError(f"{source}: no subcircuit {BLOCK} ending in .ends")
    if not transistors:
        raise ConvertError(f"{source}: the subcircuit {BLOCK} has no transistors")
    return Stage(ports, tuple(transistors), tuple(capacitors))


# Operating-point deck

def port_nodes(rendered: str, stage: Stage) -> dict[str, str]:
    """The bench node that each port of the stage meets, from the deck's instance line."""
    found = INSTANCE.findall(rendered)
    if len(found) != 1:
        raise ConvertError(f"the deck has {len(found)} instances xdut of {BLOCK}, not one")
    nodes = found[0].split()
    if len(nodes) != len(stage.ports):
        raise ConvertError(f"xdut has {len(nodes)} nodes for {len(stage.ports)} ports")
    return dict(zip(stage.ports, (node.lower() for node in nodes)))


def voltage(net: str, ports: dict[str, str]) -> str | None:
    """The ngspice expression of a net's voltage, or None for ground."""
    if net in ports:
        return None if ports[net] == "0" else f"v({ports[net]})"
    return f"v(xdut.{net.lower()})"


def instance(transistor: Transistor, quantity: str) -> str:
    return f"@n.xdut.{transistor.name.lower()}.n{transistor.model}[{quantity}]"


def point_values(stage: Stage, ports: dict[str, str], point: str) -> dict[str, str]:
    """The name of each value printed at one operating point, and its ngspice expression."""
    values = {f"{point}_iin": "i(Vin)", f"{point}_supply": "-i(Vdut)", f"{point}_d": "v(d)",
              f"{point}_vdd": "v(vdd)"}
    for net in stage.nets():
        expression = voltage(net, ports)
        if expression:
            values[f"{point}_v_{net.lower()}"] = expression
    for transistor in stage.transistors:
        for quantity in QUANTITIES:
            values[f"{point}_{quantity}_{transistor.name.lower()}"] = instance(transistor, quantity)
    return values


def operating_point_deck(rendered: str, stage: Stage) -> tuple[str, tuple[str, ...]]:
    """The rendered convert deck with its transient replaced by the two operating points."""
    start, end = rendered.find("\n.control"), rendered.find("\n.endc")
    if start < 0 or end < start:
        raise ConvertError("the convert deck has no control block")
    if not re.search(r"^\.param\s+iin_low=", rendered, re.IGNORECASE | re.MULTILINE):
        raise ConvertError("the convert deck sets no iin_low")
    ports = port_nodes(rendered, stage)
    lines = [".control", "set num_threads=1", "optran 1 1 1 0 1u 0"]
    names = []
    for point, iin in POINTS.items():
        if point != "low":
            lines += [f"alterparam iin_low={iin:g}", "reset"]
        values = point_values(stage, ports, point)
        lines.append("op")
        lines += [f"let {name} = {expression}" for name, expression in values.items()]
        lines += [f"print {name}" for name in values]
        names += list(values)
    return rendered[:start + 1] + "\n".join(lines) + rendered[end:], tuple(names)


# Operating points

@dataclass(frozen=True)
class Point:
    iin: float
    supply: float
    volts: dict[str, float]
    capacitances: dict[str, dict[str, float]]


def _value(results: dict[str, float], name: str, source: str) -> float:
    if name not in results:
        raise ConvertError(f"{source}: no value {name}")
    return results[name]


def read_point(results: dict[str, float], stage: Stage, ports: dict[str, str], point: str,
               source: str) -> Point:
    iin = _value(results, f"{point}_iin", source)
    if abs(iin - POINTS[point]) > POINT_MATCH_A:
        raise ConvertError(f"{source}: IIN is {iin * 1e6:.6g} uA at the {point} point, "
                           f"not {POINTS[point] * 1e6:g} uA")
    high = 2 * iin > IREF_A
    d = _value(results, f"{point}_d", source)
    if (d > _value(results, f"{point}_vdd", source) / 2) != high:
        raise ConvertError(f"{source}: D is {'low' if high else 'high'} at IIN = "
                           f"{iin * 1e6:.4g} uA")
    supply = _value(results, f"{point}_supply", source)
    if not supply > 0:
        raise ConvertError(f"{source}: the VDD pin takes {supply * 1e6:.6g} uA at the {point} "
                           "point")

    volts = {net: 0.0 if voltage(net, ports) is None
             else _value(results, f"{point}_v_{net.lower()}", source) for net in stage.nets()}
    capacitances = {}
    for transistor in stage.transistors:
        found = {quantity: _value(results, f"{point}_{quantity}_{transistor.name.lower()}", source)
                 for quantity in QUANTITIES}
        if not math.fsum(found.values()) > 0:
            raise ConvertError(f"{source}: {transistor.name} has a gate capacitance of "
                               f"{math.fsum(found.values()):.4g} F at the {point} point")
        capacitances[transistor.name] = found
    return Point(iin, supply, volts, capacitances)


# Charge

@dataclass(frozen=True)
class Line:
    """A gate line or a MIM capacitor, with its capacitance, swing and the charge it moves."""

    name: str
    kind: str
    capacitance: float
    swing: float
    charge: float


def gate_lines(stage: Stage, low: Point, high: Point) -> list[Line]:
    """The charge of each gate net between the points.

    Each device's capacitance from the gate to a terminal, taken as the mean of the two points,
    moves a charge with the change of that gate-terminal voltage. The charges of one net add with
    their signs.
    """
    capacitance: dict[str, float] = {}
    charge: dict[str, float] = {}
    for transistor in stage.transistors:
        gate = transistor.gate
        capacitance.setdefault(gate, 0.0)
        charge.setdefault(gate, 0.0)
        for terminal, quantities in TERMINALS.items():
            net = transistor.terminal(terminal)
            across = ((high.volts[gate] - high.volts[net]) - (low.volts[gate] - low.volts[net]))
            value = math.fsum((low.capacitances[transistor.name][quantity]
                               + high.capacitances[transistor.name][quantity]) / 2
                              for quantity in quantities)
            capacitance[gate] += value
            charge[gate] += value * across
    return [Line(net, "gate", capacitance[net], high.volts[net] - low.volts[net], abs(charge[net]))
            for net in capacitance]


def capacitor_lines(stage: Stage, low: Point, high: Point,
                    cmim: tuple[float, float]) -> list[Line]:
    lines = []
    for capacitor in stage.capacitors:
        value = budget.cmim_capacitance(capacitor, cmim)
        swing = ((high.volts[capacitor.d] - high.volts[capacitor.s])
                 - (low.volts[capacitor.d] - low.volts[capacitor.s]))
        lines.append(Line(capacitor.name, "MIM", value, swing, value * abs(swing)))
    return lines


def agreement(hand: float, simulated: float, factor: float = AGREEMENT) -> tuple[bool, float]:
    """Whether hand and simulated currents, both drawn from VDD, lie within factor of each other."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise ConvertError(f"no ratio of a hand figure of {hand * 1e6:.6g} uA to a simulated "
                           f"{simulated * 1e6:.6g} uA")
    ratio = hand / simulated
    return 1 / factor <= ratio <= factor, ratio


@dataclass(frozen=True)
class Comparison:
    corner: str
    low: Point
    high: Point
    lines: list[Line]
    simulated: float
    folders: tuple[Path, Path]

    @property
    def dc(self) -> float:
        return (self.low.supply + self.high.supply) / 2

    @property
    def charge(self) -> float:
        return math.fsum(line.charge for line in self.lines)

    @property
    def gate(self) -> float:
        return self.charge / PERIOD_S

    @property
    def excess(self) -> float:
        return self.simulated - self.dc

    @property
    def hand(self) -> float:
        return self.dc + self.gate

    @property
    def ratio(self) -> float:
        return agreement(self.hand, self.simulated)[1]

    @property
    def agrees(self) -> bool:
        return agreement(self.hand, self.simulated)[0]


def compare(netlist: Path, corner: str = "tt", runs: Path = Path("build/runs_convert"),
            workers: int | None = 2) -> Comparison:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ConvertError(f"{netlist}: cannot read ({error.strerror})") from error
    stage = read_stage(text, str(netlist))

    config = evaluate.load_config(BLOCK)
    found = config.corner(corner)
    bench = config.bench(BENCH)
    rendered = evaluate.render(bench.deck.read_text(), found, netlist, config.kit, (BLOCK,))
    deck, names = operating_point_deck(rendered, stage)
    points_job = spice.Job(runs / BLOCK / "convert_points" / corner, deck, names, config.kit)
    bench_job = evaluate.job(BLOCK, bench, found, netlist, config, runs=runs)
    outcomes = spice.run_many([points_job, bench_job], workers)
    for outcome in outcomes:
        if isinstance(outcome, spice.SpiceError):
            raise outcome
    points, simulated = outcomes

    ports = port_nodes(rendered, stage)
    low, high = (read_point(points.figures, stage, ports, point, str(points.folder))
                 for point in POINTS)
    lines = gate_lines(stage, low, high) + capacitor_lines(stage, low, high,
                                                           budget.read_cmim(found.cap))
    return Comparison(corner, low, high, lines, 1e-6 * simulated.figures[FIGURE],
                      (points.folder, simulated.folder))


# Record

def _ua(value: float) -> str:
    return f"{value * 1e6:.3f}"


def line_rows(comparison: Comparison) -> list[str]:
    rows = ["| line | kind | C (pF) | swing from IIN = 0 to 4 uA (V) | charge (pC) |",
            "|---|---|---|---|---|"]
    ordered = sorted(comparison.lines, key=lambda line: line.charge, reverse=True)
    shown = [line for line in ordered if line.charge >= SHOWN_SHARE * comparison.charge]
    rest = [line for line in ordered if line not in shown]
    for line in shown:
        rows.append(f"| {line.name} | {line.kind} | {line.capacitance * 1e12:.3f} | "
                    f"{line.swing:+.3f} | {line.charge * 1e12:.4f} |")
    if rest:
        rows.append(f"| {len(rest)} other lines | | | | "
                    f"{math.fsum(line.charge for line in rest) * 1e12:.4f} |")
    rows.append(f"| sum | | | | {comparison.charge * 1e12:.4f} |")
    return rows


def settling_sentence(comparison: Comparison) -> str:
    if comparison.excess <= 0:
        return "The bench draws no more than the mean of the DC points."
    return ("The hand figure leaves out any current that the stage draws while it settles after a "
            "step, beyond the charge of its lines, such as an output leg that overshoots its final "
            f"current. C dV f is {comparison.gate / comparison.excess:.2f} times the bench's "
            "excess over the mean of the DC points.")


def record(comparison: Comparison, command: str, netlist: Path) -> str:
    verdict = "agree" if comparison.agrees else "do not agree"
    points, bench = comparison.folders
    lines = [
        f"Generated by `{command}` at commit {evaluate.commit_name()}.", "",
        "# adc_stage supply while converting, hand figure", "",
        f"Netlist {railshift.relative(netlist)} at {comparison.corner}. The convert bench "
        "alternates IIN between 0 and 4 uA every 4 us and averages the current into the stage's "
        "VDD pin over eight periods. The hand figure is the mean of the DC supply at the two "
        "input levels, operating points of the bench's own circuit, plus C dV f with f one period "
        f"of {PERIOD_S * 1e6:g} us. Each line draws its C dV from VDD once a period, on the edge "
        "where its driver pulls from VDD.", "",
        "C of a gate line is the gate capacitance of every device on it, from the PSP "
        "operating-point values (cgs, cgd, cgb and the overlaps cgsol, cgdol, lp_cgbov) taken as "
        "the mean of the two points. Its charge is each capacitance times the change of its "
        "gate-terminal voltage, so a device whose source follows its gate moves little. C of a "
        "MIM capacitor is from its size and the kit's area and perimeter capacitance at the "
        "corner, and its swing is the change across its plates. Drain and junction capacitance "
        "and the 10 fF on D are left out.", "",
        "## Operating points", "",
        "| IIN (uA) | VDD pin (uA) |", "|---|---|",
        *(f"| {POINTS[point] * 1e6:g} | {_ua(getattr(comparison, point).supply)} |"
          for point in POINTS), "",
        "## Charge between the points", "",
        *line_rows(comparison), "",
        "## Comparison", "",
        "| figure | uA |", "|---|---|",
        f"| mean of the DC points | {_ua(comparison.dc)} |",
        f"| C dV f | {_ua(comparison.gate)} |",
        f"| hand figure | {_ua(comparison.hand)} |",
        f"| convert bench, {FIGURE} | {_ua(comparison.simulated)} |",
        f"| bench less the mean of the DC points | {_ua(comparison.excess)} |", "",
        settling_sentence(comparison), "",
        f"The hand figure is {comparison.ratio:.3f} times the bench's, so the two {verdict} by "
        f"the project's test of a factor of {AGREEMENT:g} either way. The operating points ran in "
        f"{railshift.relative(points)} and the bench in {railshift.relative(bench)}.", ""]
    return "\n".join(lines)
