"""Loop gain and phase margin of the stage's op-amp loops, by Tian's probe in a copy of the netlist.

signoff runs this module as the loop bench's command (python3 -m bomcellsizer.loop) with
SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR set. Each op-amp gets its own run folder, deck
and probed netlist. The loop is broken at the op-amp's output net, whose schematic name Magic
keeps, by moving the drains of the devices that drive it onto loop_drive.
"""

from __future__ import annotations

import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bomcellsizer import design, spice
from bomcellsizer.figures import print_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/loop.sp"
CELL = "adc_stage"
# op-amp and the net it drives
LOOPS = {"a1": "G1", "a2": "G2", "a3": "G3"}
MOS_MODELS = set(design.MODEL.values())
DRIVE = "loop_drive"
POINTS = re.compile(r"^\s*foreach\s+point\s+(.+?)\s*$", re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class LoopError(ValueError):
    """A netlist that cannot be probed, or probe data from which no figure follows."""


# Netlist under test, copied with one loop broken

def on_net(node: str, net: str) -> bool:
    """A node of the net, or with parasitics one of its pieces NET__*."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def probe_netlist(text: str, cell: str, net: str) -> tuple[str, str]:
    """The netlist with the cell renamed CELL_probed, its drains on NET moved to loop_drive.

    The copy gains two ports, loop_drive and the piece of NET that the first moved drain was on
    (the probe's load side). It returns the copy and that piece's name.
    """
    lines = [line for _, line in spice.joined_lines(text)]
    header = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    start = starts[0]

    load = None
    moved = 0
    index = start + 1
    while index < len(lines) and not re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE):
        tokens = lines[index].split()
        if len(tokens) > 5 and tokens[0][0] in "XxMm" and tokens[5].lower() in MOS_MODELS:
            for terminal in (1, 3):
                if on_net(tokens[terminal], net):
                    load = load or tokens[terminal]
                    tokens[terminal] = DRIVE
                    moved += 1
            lines[index] = " ".join(tokens)
        index += 1
    if index == len(lines):
        raise LoopError(f"{cell} has no .ends")
    if not moved:
        raise LoopError(f"no device of {cell} has a drain or source on {net}")

    ports = lines[start].split()[2:]
    lines[start] = " ".join([".subckt", f"{cell}_probed", *ports, DRIVE, load])
    lines[index] = f".ends {cell}_probed"
    return "\n".join(lines) + "\n", load


# Tian's figures

def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise LoopError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def deck_points(deck: str) -> list[str]:
    """The IIN points of the deck's foreach line, as written there."""
    found = POINTS.findall(deck)
    if len(found) != 1:
        raise LoopError(f"the loop deck has {len(found)} 'foreach point' lines, not one")
    points = found[0].split()
    for point in points:
        spice_number(point)
    return points


def read_ac(path: Path) -> tuple[list[float], list[complex], list[complex]]:
    """Frequency, V(loop_load) and I(Vprobe) from a wrdata table of two complex vectors."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"{path.name}: cannot read ({error.strerror})") from error
    frequency, voltage, current = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path.name} line {number}: not a number row") from None
        if len(values) != 5 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path.name} line {number}: {len(fields)} fields, expected 5 finite numbers")
        frequency.append(values[0])
        voltage.append(complex(values[1], values[2]))
        current.append(complex(values[3], values[4]))
    if len(frequency) < 2:
        raise LoopError(f"{path.name}: no data rows")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise LoopError(f"{path.name}: frequencies do not rise")
    return frequency, voltage, current


def tian(v1: complex, i1: complex, v2: complex, i2: complex) -> complex:
    """Return ratio from a voltage injection (v1, i1) and a current injection (v2, i2).

    V is taken on the probe's load side and I through the series source from load to drive,
    so that a negative-feedback loop reads a positive real T at low frequency.
    """
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def return_ratio(voltage_run: Path, current_run: Path) -> tuple[list[float], list[complex]]:
    frequency, v1, i1 = read_ac(voltage_run)
    frequency_2, v2, i2 = read_ac(current_run)
    if frequency != frequency_2:
        raise LoopError(f"{voltage_run.name} and {current_run.name} have different frequencies")
    return frequency, [tian(*values) for values in zip(v1, i1, v2, i2)]


@dataclass(frozen=True)
class LoopFigures:
    gain_db: float
    unity_hz: float
    phase_margin_deg: float


def unwrapped_phase(ratio: list[complex]) -> list[float]:
    phases = [math.degrees(cmath.phase(value)) for value in ratio]
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        unwrapped.append(unwrapped[-1] + step - 360 * round(step / 360))
    return unwrapped


def loop_figures(frequency: list[float], ratio: list[complex], source: str) -> LoopFigures:
    """Gain at the lowest frequency, the first unity crossing, and the least margin of any crossing."""
    magnitude = [abs(value) for value in ratio]
    phase = unwrapped_phase(ratio)
    if magnitude[0] <= 1:
        raise LoopError(f"{source}: the loop gain is {20 * math.log10(magnitude[0]):.3g} dB at "
                        f"{frequency[0]:g} Hz, so it has no unity crossing")
    if abs(phase[0]) >= 90:
        raise LoopError(f"{source}: the loop phase is {phase[0]:.4g} deg at {frequency[0]:g} Hz, "
                        "not a negative-feedback loop")

    crossings = []
    for k in range(len(frequency) - 1):
        above, below = magnitude[k] - 1, magnitude[k + 1] - 1
        if above == 0 or above * below < 0:
            share = 0.0 if above == 0 else math.log(magnitude[k]) / (
                math.log(magnitude[k]) - math.log(magnitude[k + 1]))
            log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
            crossings.append((math.exp(log_f), phase[k] + share * (phase[k + 1] - phase[k])))
    if magnitude[-1] >= 1:
        raise LoopError(f"{source}: the loop gain is still {20 * math.log10(magnitude[-1]):.3g} dB at "
                        f"{frequency[-1]:g} Hz, the end of the sweep")
    return LoopFigures(20 * math.log10(magnitude[0]), crossings[0][0],
                       min(180 + crossing_phase for _, crossing_phase in crossings))


def folder_figures(folder: Path, points: list[str]) -> dict[str, LoopFigures]:
    """The figures at each IIN point of one loop's run folder."""
    return {point: loop_figures(*return_ratio(folder / f"tian_voltage_{point}.txt",
                                              folder / f"tian_current_{point}.txt"),
                                f"{folder.name} at IIN = {point}")
            for point in points}


def worst(results: dict[str, dict[str, LoopFigures]]) -> dict[str, float]:
    """The least gain, unity frequency and margin over every loop and point, and each loop's own."""
    if not results or not all(results.values()):
        raise LoopError("no loop figures")
    figures = {}
    every = [figure for loop in results.values() for figure in loop.values()]
    figures["loop_gain_db"] = min(figure.gain_db for figure in every)
    figures["unity_mhz"] = min(figure.unity_hz for figure in every) / 1e6
    figures["phase_margin_deg"] = min(figure.phase_margin_deg for figure in every)
    for name, loop in results.items():
        figures[f"loop_gain_{name}_db"] = min(figure.gain_db for figure in loop.values())
        figures[f"unity_{name}_mhz"] = min(figure.unity_hz for figure in loop.values()) / 1e6
        figures[f"phase_margin_{name}_deg"] = min(figure.phase_margin_deg for figure in loop.values())
    return figures


def table(results: dict[str, dict[str, LoopFigures]]) -> str:
    rows = ["| loop | IIN | loop gain (dB) | unity (MHz) | phase margin (deg) |",
            "|---|---|---|---|---|"]
    for name, loop in results.items():
        for point, figure in loop.items():
            rows.append(f"| {name} | {point} | {figure.gain_db:.1f} | {figure.unity_hz / 1e6:.4g} | "
                        f"{figure.phase_margin_deg:.1f} |")
    return "\n".join(rows) + "\n"


# The bench

def measure(netlist: Path, header: Path, folder: Path) -> dict[str, float]:
    """Runs the deck once for each loop, one after another, and writes loop.md in the folder."""
    deck = DECK.read_text()
    points = deck_points(deck)
    text = netlist.read_text()
    header_text = header.read_text()
    results = {}
    for name, net in LOOPS.items():
        probed, _ = probe_netlist(text, CELL, net)
        job = spice.Job(folder / name, deck, files={"header.spice": header_text, "probed.spice": probed})
        results[name] = folder_figures(spice.run(job).folder, points)
    (folder / "loop.md").write_text(table(results))
    return worst(results)


def main() -> int:
    try:
        paths = [Path(os.environ[name]) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")]
    except KeyError as error:
        print(f"loop: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(*paths)
    except (LoopError, spice.SpiceError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
