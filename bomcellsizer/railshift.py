"""Hand figure of the residue gain-error shift that the supply wiring of the extracted stage causes.

The schematic's operating point gives every device current and the gm, gmb and ids of the signal
mirror units. The extracted VSS and VDD resistor networks, solved with those currents flowing in at
the device pins, give each unit's source and body potential. A unit's current then moves by
gm dVgs + gmb dVbs, and the gain error by twice the difference of the mean moves of the two
sides of each mirror.
"""

from __future__ import annotations

import math
import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy

from bomcellsizer import design, evaluate, figures, spice

BLOCK = "adc_stage"
MODELS = {model: kind for kind, model in design.MODEL.items()}
PASSIVES = {"cap_cmim"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}
QUANTITIES = ("ids", "gm", "gmb")
MICROMETRES = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}

INPUT_A = 0.25e-6
# The residue deck's sweep index of IIN = 0.25 uA; the operating point checks the current it gives.
POINT_INDEX = 14
POINT_MATCH_A = 1e-9
AGREEMENT = 1.4
# IOUT is twice IIN at D low, and the figure divides by IIN, so a ratio error counts twice.
GAIN = 2
# A solved network whose residual exceeds this share of the largest injection is not trusted.
RESIDUAL_SHARE = 1e-9


class RailError(ValueError):
    """A netlist, network or operating point from which the hand figure cannot be made."""


@dataclass(frozen=True)
class Leg:
    """The units of one side of a signal mirror, found by their gate and drain nets."""

    name: str
    kind: str
    gate: str
    drain: str


# At D low the residue is the input mirror's copy, turned around and doubled.
INPUT = Leg("MNIN", "nmos", "G1", "IIN")
TURNAROUND_N = Leg("MNTA", "nmos", "G1", "T")
TURNAROUND_P = Leg("MPTA", "pmos", "G2", "T")
OUTPUT = Leg("MPOU", "pmos", "G2", "IOUT")
MIRRORS = ((INPUT, TURNAROUND_N), (TURNAROUND_P, OUTPUT))


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float


@dataclass(frozen=True)
class Extraction:
    resistors: tuple[Resistor, ...]
    transistors: tuple[Transistor, ...]


@dataclass(frozen=True)
class OperatingPoint:
    """A device at its operating point, with ids positive when it conducts as drawn."""

    ids: float
    gm: float
    gmb: float


def net_of(piece: str) -> str:
    """The net that an extracted node belongs to, as the schematic spells it."""
    return piece.split("__", 1)[0].upper()


def micrometres(text: str, source: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([unm]?)", text)
    try:
        value = float(match.group(1)) * MICROMETRES[match.group(2)] if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise RailError(f"{source}: {text!r} is no length")
    return value


def read_extraction(text: str, source: str) -> Extraction:
    """Resistors and transistors of a flat extracted subcircuit; capacitors carry no DC current."""
    resistors = []
    transistors = []
    for number, line in spice.joined_lines(text):
        where = f"{source}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].upper()
        if head.startswith((".SUBCKT", ".ENDS")):
            continue
        if head.startswith("C"):
            continue

        if head.startswith("R"):
            if len(fields) != 4:
                raise RailError(f"{where}: a resistor line has 4 fields, not {len(fields)}")
            try:
                ohms = float(fields[3])
            except ValueError:
                raise RailError(f"{where}: {fields[3]!r} is no resistance") from None
            if not math.isfinite(ohms) or ohms < 0:
                raise RailError(f"{where}: resistance {fields[3]}")
            if net_of(fields[1]) != net_of(fields[2]):
                raise RailError(f"{where}: {fields[0]} joins nets {net_of(fields[1])} "
                                f"and {net_of(fields[2])}")
            resistors.append(Resistor(fields[0], fields[1], fields[2], ohms))
            continue

        if head.startswith("X") and len(fields) >= 6 and fields[5] in MODELS:
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in parameters or "l" not in parameters:
                raise RailError(f"{where}: {fields[0]} has no w or l")
            if parameters.get("m", "1") != "1":
                raise RailError(f"{where}: {fields[0]} has m={parameters['m']}, which is not read")
            transistors.append(Transistor(
                fields[0], MODELS[fields[5]], *fields[1:5],
                micrometres(parameters["w"], where), micrometres(parameters["l"], where)))
            continue
        if head.startswith("X") and len(fields) >= 4 and fields[3] in PASSIVES:
            continue
        raise RailError(f"{where}: cannot read {line.strip()!r}")
    if not resistors:
        raise RailError(f"{source}: no resistors")
    return Extraction(tuple(resistors), tuple(transistors))


def solve_network(resistors: list[Resistor], pin: str,
                  injections: dict[str, float]) -> dict[str, float]:
    """Potential of each node against pin, with injections in amperes flowing into the nodes.

    A resistor of zero ohms joins its two nodes. Nodes with no path to pin get no potential, and
    current injected into one fails.
    """
    parent: dict[str, str] = {}

    def root(node: str) -> str:
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for resistor in resistors:
        root(resistor.first)
        root(resistor.second)
        if resistor.ohms == 0:
            parent[root(resistor.first)] = root(resistor.second)
    if pin not in parent:
        raise RailError(f"no resistor reaches the pin {pin}")
    for node in injections:
        if node not in parent:
            raise RailError(f"current flows into {node}, which no resistor reaches")

    neighbours: dict[str, list[tuple[str, float]]] = {root(node): [] for node in parent}
    for resistor in resistors:
        first, second = root(resistor.first), root(resistor.second)
        if resistor.ohms > 0 and first != second:
            neighbours[first].append((second, 1 / resistor.ohms))
            neighbours[second].append((first, 1 / resistor.ohms))

    reached = {root(pin)}
    queue = deque([root(pin)])
    while queue:
        for other, _ in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)

    current: dict[str, float] = {}
    for node, amperes in injections.items():
        if root(node) not in reached and amperes != 0:
            raise RailError(f"current flows into {node}, which has no path to {pin}")
        current[root(node)] = current.get(root(node), 0.0) + amperes

    unknowns = sorted(reached - {root(pin)})
    index = {node: position for position, node in enumerate(unknowns)}
    conductance = numpy.zeros((len(unknowns), len(unknowns)))
    for node in unknowns:
        for other, siemens in neighbours[node]:
            conductance[index[node], index[node]] += siemens
            if other in index:
                conductance[index[node], index[other]] -= siemens
    injected = numpy.array([current.get(node, 0.0) for node in unknowns])

    solved = {root(pin): 0.0}
    if unknowns:
        # Scaled to a unit diagonal because the network holds both milliohms and teraohms.
        scale = 1 / numpy.sqrt(numpy.diag(conductance))
        potentials = scale * numpy.linalg.solve(conductance * numpy.outer(scale, scale),
                                                scale * injected)
        largest = max(abs(value) for value in current.values()) if current else 0.0
        residual = numpy.abs(conductance @ potentials - injected).max()
        if residual > RESIDUAL_SHARE * largest:
            raise RailError(f"the {pin} network solves with a residual of {residual:.3g} A")
        solved.update(zip(unknowns, potentials.tolist()))
    return {node: solved[root(node)] for node in parent if root(node) in solved}


def signature(kind: str, drain: str, gate: str, source: str, w: float, l: float) -> tuple:
    return (kind, gate.upper(), tuple(sorted((drain.upper(), source.upper()))),
            round(w, 3), round(l, 3))


def drain_currents(circuit: design.Circuit, extraction: Extraction,
                   points: dict[str, OperatingPoint]) -> dict[str, float]:
    """Current into each extracted transistor's drain pin, from the schematic devices it matches.

    Units that share their nets and size are alike, so each extracted transistor takes the mean of
    the schematic devices of its signature. A transistor drawn with drain and source swapped takes
    the current with its sign turned.
    """
    schematic: dict[tuple, list[design.Device]] = {}
    for device in circuit.devices:
        if device.kind in RAILS:
            key = signature(device.kind, device.d, device.g, device.s, device.w, device.l)
            schematic.setdefault(key, []).append(device)
    extracted: dict[tuple, list[Transistor]] = {}
    for transistor in extraction.transistors:
        key = signature(transistor.kind, net_of(transistor.drain), net_of(transistor.gate),
                        net_of(transistor.source), transistor.w, transistor.l)
        extracted.setdefault(key, []).append(transistor)

    unmatched = [f"{len(extracted.get(key, []))} extracted against {len(devices)} of "
                 f"{devices[0].name}" for key, devices in schematic.items()
                 if len(extracted.get(key, [])) != len(devices)]
    unmatched += [f"{transistors[0].name} ({transistors[0].kind}, gate {net_of(transistors[0].gate)}"
                  f", drain {net_of(transistors[0].drain)}, source {net_of(transistors[0].source)})"
                  f" matches no schematic device" for key, transistors in extracted.items()
                  if key not in schematic]
    if unmatched:
        raise RailError("the extraction does not match the schematic: " + "; ".join(unmatched))

    currents = {}
    for key, devices in schematic.items():
        missing = [device.name for device in devices if device.name not in points]
        if missing:
            raise RailError(f"no operating point of {', '.join(missing)}")
        sign = {"nmos": 1, "pmos": -1}[devices[0].kind]
        mean = sign * sum(points[device.name].ids for device in devices) / len(devices)
        for transistor in extracted[key]:
            if net_of(transistor.body) != devices[0].b.upper():
                raise RailError(f"{transistor.name} has its body on {net_of(transistor.body)}, "
                                f"not {devices[0].b}")
            swapped = net_of(transistor.drain) != devices[0].d.upper()
            currents[transistor.name] = -mean if swapped else mean
    return currents


def rail_potentials(extraction: Extraction,
                    currents: dict[str, float]) -> dict[str, dict[str, float]]:
    """Potential of each piece of VSS and of VDD against its pin."""
    potentials = {}
    for rail in sorted(set(RAILS.values())):
        injections: dict[str, float] = {}
        for transistor in extraction.transistors:
            flowing = currents[transistor.name]
            for piece, amperes in ((transistor.source, flowing), (transistor.drain, -flowing)):
                if net_of(piece) == rail:
                    injections[piece] = injections.get(piece, 0.0) + amperes
        network = [resistor for resistor in extraction.resistors if net_of(resistor.first) == rail]
        potentials[rail] = solve_network(network, rail, injections)
    return potentials


def leg_devices(circuit: design.Circuit, leg: Leg) -> list[design.Device]:
    rail = RAILS[leg.kind]
    found = [device for device in circuit.devices if device.kind == leg.kind
             and device.g.upper() == leg.gate and {device.d.upper(), device.s.upper()} ==
             {leg.drain, rail}]
    if not found:
        raise RailError(f"the schematic has no {leg.name} units")
    return found


@dataclass(frozen=True)
class LegShift:
    """Mean potentials of a leg's units against its rail pin, the mean current move, and the mean
    resistance from a unit's source pin to the rail pin."""

    leg: Leg
    units: int
    current: float
    gm_over_id: float
    gmb_over_id: float
    source: float
    body: float
    resistance: float

    @property
    def direction(self) -> int:
        """The sign of the current move when the source rises against gate and body."""
        return 1 if self.leg.kind == "pmos" else -1

    @property
    def gate_term(self) -> float:
        return self.direction * self.gm_over_id * self.source

    @property
    def body_term(self) -> float:
        return self.direction * self.gmb_over_id * (self.source - self.body)

    @property
    def move(self) -> float:
        return self.gate_term + self.body_term


def pin_resistance(extraction: Extraction, rail: str, piece: str) -> float:
    """Resistance from one piece of a rail to its pin, with no other current flowing."""
    network = [resistor for resistor in extraction.resistors if net_of(resistor.first) == rail]
    return solve_network(network, rail, {piece: 1.0})[piece]


def leg_shift(extraction: Extraction, potentials: dict[str, dict[str, float]], leg: Leg,
              devices: list[design.Device], points: dict[str, OperatingPoint]) -> LegShift:
    rail = RAILS[leg.kind]
    units = [transistor for transistor in extraction.transistors if transistor.kind == leg.kind
             and net_of(transistor.gate) == leg.gate
             and {net_of(transistor.drain), net_of(transistor.source)} == {leg.drain, rail}]
    if len(units) != len(devices):
        raise RailError(f"{len(units)} extracted {leg.name} units against {len(devices)}")

    sources, bodies, resistances = [], [], []
    for transistor in units:
        source = transistor.source if net_of(transistor.source) == rail else transistor.drain
        for piece, found in ((source, sources), (transistor.body, bodies)):
            if piece not in potentials[rail]:
                raise RailError(f"{transistor.name} pin {piece} has no path to {rail}")
            found.append(potentials[rail][piece])
        resistances.append(pin_resistance(extraction, rail, source))

    operating = [points[device.name] for device in devices]
    if any(point.ids <= 0 for point in operating):
        raise RailError(f"a {leg.name} unit carries no current")
    return LegShift(
        leg, len(units),
        sum(point.ids for point in operating) / len(operating),
        sum(point.gm / point.ids for point in operating) / len(operating),
        sum(point.gmb / point.ids for point in operating) / len(operating),
        sum(sources) / len(sources), sum(bodies) / len(bodies),
        sum(resistances) / len(resistances))


@dataclass(frozen=True)
class Hand:
    """Reference and copy legs of each signal mirror."""

    mirrors: tuple[tuple[LegShift, LegShift], ...]

    @property
    def legs(self) -> list[LegShift]:
        return [leg for mirror in self.mirrors for leg in mirror]

    def term(self, mirror: int, part: str) -> float:
        """Gain-error shift in per cent from one mirror's gate or body term."""
        reference, copy = self.mirrors[mirror]
        return -100 * GAIN * (getattr(copy, part) - getattr(reference, part))

    @property
    def shift_pct(self) -> float:
        return sum(self.term(mirror, part) for mirror in range(len(self.mirrors))
                   for part in ("gate_term", "body_term"))


def hand_shift(circuit: design.Circuit, extraction: Extraction,
               points: dict[str, OperatingPoint]) -> Hand:
    """The gain error moves by -200 times the copy's mean current move less the reference's."""
    potentials = rail_potentials(extraction, drain_currents(circuit, extraction, points))
    return Hand(tuple(
        tuple(leg_shift(extraction, potentials, leg, leg_devices(circuit, leg), points)
              for leg in mirror) for mirror in MIRRORS))


def agreement(hand: float, simulated: float, factor: float = AGREEMENT) -> tuple[bool, float]:
    """Whether hand and simulated figures share their sign and lie within factor of each other."""
    if simulated == 0 or not math.isfinite(hand) or not math.isfinite(simulated):
        raise RailError(f"no ratio of {hand} to {simulated}")
    ratio = hand / simulated
    return 1 / factor <= ratio <= factor, ratio


def instance(device: design.Device) -> str:
    return f"@n.xdut.x{device.name.lower()}.n{design.MODEL[device.kind]}"


def printed_names(circuit: design.Circuit) -> list[str]:
    return ["iin", "iout", "d_volts", "vdd_volts"] + [
        f"{quantity}_{device.name.lower()}" for device in circuit.devices if device.kind in RAILS
        for quantity in QUANTITIES]


def operating_point_deck(circuit: design.Circuit, rendered: str) -> str:
    """The rendered residue deck with its sweep replaced by one operating point."""
    start, end = rendered.find("\n.control"), rendered.find("\n.endc")
    if start < 0 or end < start:
        raise RailError("the residue deck has no control block")
    lines = [".control", "set num_threads=1", "optran 1 1 1 0 1u 0",
             f"alter Vpoint dc = {POINT_INDEX}", "op",
             "let iin = i(Vin)", "let iout = i(Vout)", "let d_volts = v(d)",
             "let vdd_volts = v(vdd)"]
    for device in circuit.devices:
        if device.kind in RAILS:
            lines += [f"let {quantity}_{device.name.lower()} = {instance(device)}[{quantity}]"
                      for quantity in QUANTITIES]
    lines += [f"print {name}" for name in printed_names(circuit)]
    return rendered[:start + 1] + "\n".join(lines) + rendered[end:]


def read_points(circuit: design.Circuit, results: dict[str, float],
                source: str) -> dict[str, OperatingPoint]:
    if abs(results["iin"] - INPUT_A) > POINT_MATCH_A:
        raise RailError(f"{source}: IIN is {results['iin'] * 1e6:.6g} uA, "
                        f"not {INPUT_A * 1e6:g} uA")
    if results["d_volts"] > results["vdd_volts"] / 2:
        raise RailError(f"{source}: D is high at IIN = {INPUT_A * 1e6:g} uA")
    return {device.name: OperatingPoint(*(results[f"{quantity}_{device.name.lower()}"]
                                          for quantity in QUANTITIES))
            for device in circuit.devices if device.kind in RAILS}


def schematic_points(circuit: design.Circuit, netlist: Path, corner: str,
                     runs: Path) -> dict[str, OperatingPoint]:
    config = evaluate.load_config(BLOCK)
    rendered = evaluate.render(config.bench("residue").deck.read_text(), config.corner(corner),
                               netlist, config.kit, (BLOCK,))
    job = spice.Job(runs / BLOCK / "operating_point" / corner,
                    operating_point_deck(circuit, rendered), tuple(printed_names(circuit)),
                    config.kit)
    result = spice.run(job)
    return read_points(circuit, result.figures, str(result.folder))


def residue_error_at(folder: Path, nominal: float = INPUT_A) -> float:
    """Signed gain error in per cent at one sweep point of a residue run."""
    paths = [folder / name for name in figures.RESIDUE_FILES]
    points = figures.residue_points(figures.joined_tables(paths), str(folder))
    found = [point for point in points if abs(point.nominal - nominal) < POINT_MATCH_A]
    if len(found) != 1:
        raise RailError(f"{folder}: IIN = {nominal * 1e6:g} uA found {len(found)} times")
    point = found[0]
    if point.decision:
        raise RailError(f"{folder}: D is high at IIN = {nominal * 1e6:g} uA")
    return point.gain_error_pct


def simulated_error(netlist: Path, corner: str, runs: Path) -> tuple[float, Path]:
    [(_, _, outcome)] = evaluate.evaluate(BLOCK, ["residue"], [corner], netlist, workers=1,
                                          runs=runs)
    if isinstance(outcome, spice.SpiceError):
        raise outcome
    return residue_error_at(outcome.folder), outcome.folder


@dataclass(frozen=True)
class Comparison:
    hand: Hand
    schematic_pct: float
    extracted_pct: float
    folders: tuple[Path, Path, Path]

    @property
    def simulated_pct(self) -> float:
        return self.extracted_pct - self.schematic_pct

    @property
    def agrees(self) -> bool:
        return agreement(self.hand.shift_pct, self.simulated_pct)[0]

    @property
    def ratio(self) -> float:
        return agreement(self.hand.shift_pct, self.simulated_pct)[1]


def compare(extracted: Path, corner: str = "tt", runs: Path = Path("build/runs_railshift"),
            sizing: Path | None = None) -> Comparison:
    sizing = sizing or evaluate.ROOT / "designs" / BLOCK / "sizing.toml"
    circuit = design.block_circuit(BLOCK, sizing)
    schematic_netlist = runs / "netlist" / f"{BLOCK}.spice"
    design.write_netlist(BLOCK, sizing, schematic_netlist)
    try:
        text = Path(extracted).read_text()
    except OSError as error:
        raise RailError(f"{extracted}: cannot read ({error.strerror})") from error

    extraction = read_extraction(text, str(extracted))
    points = schematic_points(circuit, schematic_netlist, corner, runs)
    hand = hand_shift(circuit, extraction, points)
    schematic_pct, schematic_folder = simulated_error(schematic_netlist, corner, runs / "schematic")
    extracted_pct, extracted_folder = simulated_error(Path(extracted), corner, runs / "extracted")
    folders = (runs / BLOCK / "operating_point" / corner, schematic_folder, extracted_folder)
    return Comparison(hand, schematic_pct, extracted_pct, folders)


def record(comparison: Comparison, command: str, extracted: Path, corner: str) -> str:
    hand = comparison.hand
    verdict = "agree" if comparison.agrees else "do not agree"
    lines = [
        f"Generated by `{command}` at commit {evaluate.commit_name()}.", "",
        "# adc_stage gain error after extraction, hand figure", "",
        f"The point is IIN = {INPUT_A * 1e6:g} uA with D low at {corner}, where the residue is "
        "the input mirror's copy MNTA, turned around by MPTA and doubled by MPOU. The hand figure "
        "takes every device current and the unit gm, gmb and ids from the schematic's operating "
        f"point, and solves the VSS and VDD resistor networks of {relative(extracted)} with those "
        "currents flowing in at the device pins. Potentials are against the rail's pin. A unit's "
        "current moves by gm/ID times its gate-source shift and gmb/ID times its body-source "
        "shift. The gain error moves by -200 times the copy's mean move less the reference's, "
        "because IOUT is twice IIN and the figure divides by IIN. Drain potentials are not in the "
        "hand figure. Source to pin is the resistance from a unit's source pin to the rail's pin "
        "with no other current flowing, the unit's own source contacts included.",
        "", "## Mirror units", "",
        "| leg | units | current per unit (nA) | gm/ID (1/V) | gmb/ID (1/V) | mean source (uV) "
        "| mean body (uV) | mean current move (%) | mean source to pin (ohm) |",
        "|---|---|---|---|---|---|---|---|---|"]
    for leg in hand.legs:
        lines.append(f"| {leg.leg.name} | {leg.units} | {leg.current * 1e9:.2f} | "
                     f"{leg.gm_over_id:.2f} | {leg.gmb_over_id:.2f} | {leg.source * 1e6:.1f} | "
                     f"{leg.body * 1e6:.1f} | {leg.move * 100:.4f} | {leg.resistance:.2f} |")
    lines += ["", "## Terms", "", "| term | gain error shift (%) |", "|---|---|"]
    for mirror, (reference, copy) in enumerate(hand.mirrors):
        pair = f"{copy.leg.name} against {reference.leg.name}"
        lines.append(f"| {pair}, gate-source | {signed(hand.term(mirror, 'gate_term'))} |")
        lines.append(f"| {pair}, body-source | {signed(hand.term(mirror, 'body_term'))} |")
    lines.append(f"| hand figure | {signed(hand.shift_pct)} |")
    operating, schematic, extracted_folder = comparison.folders
    lines += [
        "", "## Simulated", "",
        f"| netlist | gain error at {INPUT_A * 1e6:g} uA (%) | run folder |", "|---|---|---|",
        f"| schematic | {signed(comparison.schematic_pct)} | {relative(schematic)} |",
        f"| extracted | {signed(comparison.extracted_pct)} | {relative(extracted_folder)} |",
        f"| shift | {signed(comparison.simulated_pct)} | |", "",
        f"The hand figure is {comparison.ratio:.3f} times the simulated shift, so the two "
        f"{verdict}, by the project's test of the same sign and a factor of {AGREEMENT} either "
        f"way. The operating point ran in {relative(operating)}.", ""]
    return "\n".join(lines)


def signed(value: float) -> str:
    return f"{round(value, 4) + 0.0:+.4f}"


def relative(path: Path | str) -> str:
    return str(Path(path).resolve()).replace(f"{evaluate.ROOT}/", "")
