"""Figures of the stage benches, computed from the tables that their decks write.

signoff runs this module as the benches' post script (python3 -m bomcellsizer.figures BENCH)
with SIGNOFF_DIR naming the run folder, and the project's runner does the same, so it uses the
standard library alone.
"""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

NEAR_OFFSET_A = 31.25e-9
# Pieces of the sweep, none of which crosses the decision
RESIDUE_FILES = ("residue_high.txt", "residue_just_above.txt", "residue_half.txt", "residue_just_below.txt",
                 "residue_low.txt")

DECIDE_WINDOW_S = 3e-6
DECIDE_FILES = {"up": "decide_up.txt", "down": "decide_down.txt"}

HOLD_WINDOW_S = 16e-6
HOLD_JUDGED_S = 5e-6
# Each step writes its transient to hold_STEP.txt.
HOLD_STEPS = ("below_8n", "below_31n", "above_8n", "above_31n")

RECOVER_WINDOW_S = 10e-6
RECOVER_BAND_A = 8e-9
# Each step writes its transient to smallstep_STEP.txt and its DC final to smallstep_STEP_final.txt.
SMALLSTEP_STEPS = ("62n", "125n", "1969n", "4u", "4u_to_16n", "0_to_16n")
# the 5 nA steps, small enough for the loops to stay linear
LINEAR_STEPS = ("62n", "125n", "1969n", "4u")
# The DC final value must be solved at the transient's last input, which an ideal source sets.
FINAL_INPUT_MATCH_A = 1e-12

# Inputs this close to the threshold (2 IIN = IREF) have no ideal bit.
THRESHOLD_BAND_A = 1e-9
# Inputs this close to a sweep point count as that point, far below the 31.25 nA spacing.
POINT_MATCH_A = 1e-9
# Rows of one run whose IREF differs by more than this are not one sweep. The deck's rshunt
# moved IREF by at most 0.94 pA between the rows of an extracted run
# (runs/adc_stage_supply_high.md).
IREF_MATCH_A = 1e-10
# A step starts where the input leaves its first value by more than this.
STEP_DETECT_A = 1e-12


class FigureError(ValueError):
    """Bench data from which a figure cannot be computed."""


# Tables written by wrdata with wr_vecnames and wr_singlescale

def read_table(path: str | Path) -> dict[str, list[float]]:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: cannot read ({error.strerror})") from error
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise FigureError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise FigureError(f"{path}: repeated column in header {lines[0].strip()!r}")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FigureError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise FigureError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise FigureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table: dict[str, list[float]], name: str, source: str) -> list[float]:
    if name not in table:
        raise FigureError(f"{source}: no column {name}")
    return table[name]


def largest_magnitude(values: list[float]) -> int:
    """Index of the value of greatest magnitude, the first of equals."""
    if not values:
        raise FigureError("no values to pick from")
    best = 0
    for index, value in enumerate(values):
        if abs(value) > abs(values[best]):
            best = index
    return best


# Residue bench

@dataclass(frozen=True)
class ResiduePoint:
    nominal: float
    iin: float
    iref: float
    iout: float
    d: float
    vdd: float
    supply: float

    @property
    def decision(self) -> bool:
        return self.d > self.vdd / 2

    @property
    def ideal_bit(self) -> bool | None:
        excess = 2 * self.nominal - self.iref
        if abs(excess) < THRESHOLD_BAND_A:
            return None
        return excess > 0

    @property
    def gain_error_pct(self) -> float:
        return 100 * (2 * self.iin - self.decision * self.iref - self.iout) / self.iin


def sweep_inputs(iref: float) -> tuple[float, ...]:
    """IIN at the residue sweep points, k/16 of IREF and IREF/2 either side of the threshold."""
    return tuple(k * iref / 16 for k in range(17)) + (
        iref / 2 - NEAR_OFFSET_A, iref / 2 + NEAR_OFFSET_A)


def run_reference(iref: list[float], source: str) -> float:
    """The IREF of a sweep, which must be the same on every row."""
    low, high = min(iref), max(iref)
    if high - low > IREF_MATCH_A:
        raise FigureError(f"{source}: IREF differs between rows, from {low * 1e6:.9g} uA "
                          f"to {high * 1e6:.9g} uA")
    if low <= 0:
        raise FigureError(f"{source}: IREF is {low * 1e6:.6g} uA")
    return (low + high) / 2


def nominal_input(iin: float, inputs: tuple[float, ...], source: str) -> float:
    """The sweep point that a measured input belongs to."""
    matches = [point for point in inputs if abs(iin - point) < POINT_MATCH_A]
    if not matches:
        raise FigureError(f"{source}: IIN = {iin * 1e6:.6g} uA is no sweep point")
    return matches[0]


def residue_points(table: dict[str, list[float]], source: str) -> list[ResiduePoint]:
    iin = column(table, "i(vin)", source)
    iref = column(table, "i(vref)", source)
    iout = column(table, "i(vout)", source)
    d = column(table, "v(d)", source)
    vdd = column(table, "v(vdd)", source)
    vdd_current = column(table, "i(vdut)", source)
    inputs = sweep_inputs(run_reference(iref, source))
    points = [ResiduePoint(nominal_input(values[0], inputs, source), *values[:5], -values[5])
              for values in zip(iin, iref, iout, d, vdd, vdd_current)]
    for expected in inputs:
        found = sum(point.nominal == expected for point in points)
        if found != 1:
            raise FigureError(f"{source}: IIN = {expected * 1e6:.6g} uA found {found} times")
    return points


def residue_figures(points: list[ResiduePoint]) -> dict[str, float]:
    judged = [point for point in points if point.nominal > 0 and point.ideal_bit is not None]
    errors = [point.gain_error_pct for point in judged]
    signed = errors[largest_magnitude(errors)]
    return {
        "gain_error_pct": abs(signed),
        "gain_error_signed_pct": signed,
        "bit_errors": sum(point.decision != point.ideal_bit for point in judged),
        "supply_ua": 1e6 * max(point.supply for point in points),
    }


def joined_tables(paths: list[Path]) -> dict[str, list[float]]:
    """Tables of one sweep written in pieces, read as one; every piece has the same columns."""
    joined: dict[str, list[float]] = {}
    for path in paths:
        table = read_table(path)
        if joined and list(table) != list(joined):
            raise FigureError(f"{path}: columns {' '.join(table)} differ from {' '.join(joined)}")
        for name, values in table.items():
            joined.setdefault(name, []).extend(values)
    return joined


def residue_from_folder(folder: str | Path) -> dict[str, float]:
    paths = [Path(folder) / name for name in RESIDUE_FILES]
    source = ", ".join(str(path) for path in paths)
    return residue_figures(residue_points(joined_tables(paths), source))


# Decide bench

def step_start(current: list[float]) -> int:
    """Index of the last sample before the input leaves its first value."""
    for index, value in enumerate(current):
        if abs(value - current[0]) > STEP_DETECT_A:
            return index - 1
    raise FigureError("the input never steps")


def crossings(time: list[float], values: list[float], level: float) -> list[float]:
    """Times at which values pass level, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0) != (after > 0):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time: list[float], values: list[float], when: float) -> float:
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            fraction = (when - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise FigureError(f"the data end at {time[-1] * 1e6:.6g} us, before {when * 1e6:.6g} us")


def window(time: list[float], values: list[float], begin: float, end: float) -> tuple[list[float], list[float]]:
    """The samples from begin up to end, closed by the value interpolated at end."""
    inside = [index for index, when in enumerate(time) if begin <= when < end]
    return ([time[index] for index in inside] + [end],
            [values[index] for index in inside] + [value_at(time, values, end)])


def after_step(table: dict[str, list[float]], source: str, length: float) -> tuple[list[float], float, float]:
    """Time, and the start and end of the window of length after the input steps."""
    time = column(table, "time", source)
    iin = column(table, "i(vin)", source)
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FigureError(f"{source}: time does not increase")
    begin = time[step_start(iin)]
    return time, begin, begin + length


def final_bit(iin: list[float], iref: list[float], source: str) -> bool:
    """The ideal bit of the input on the last row."""
    excess = 2 * iin[-1] - iref[-1]
    if abs(excess) < THRESHOLD_BAND_A:
        raise FigureError(f"{source}: the final input has no ideal bit")
    return excess > 0


@dataclass(frozen=True)
class StepDecision:
    """D after a step, with VDD/2 at the window's end and the ideal bit of the final input."""
    time: list[float]
    d: list[float]
    begin: float
    end: float
    threshold: float
    high: bool

    def crossings(self) -> list[float]:
        """Crossings of VDD/2 by D within the window."""
        return crossings(*window(self.time, self.d, self.begin, self.end), self.threshold)


def step_decision(table: dict[str, list[float]], source: str, length: float) -> StepDecision:
    time, begin, end = after_step(table, source, length)
    iin = column(table, "i(vin)", source)
    iref = column(table, "i(vref)", source)
    d = column(table, "v(d)", source)
    vdd = column(table, "v(vdd)", source)
    return StepDecision(time, d, begin, end, value_at(time, vdd, end) / 2, final_bit(iin, iref, source))


def decision_time(table: dict[str, list[float]], source: str) -> float:
    """Last crossing of VDD/2 by D within the window after the step, in seconds from the step."""
    step = step_decision(table, source, DECIDE_WINDOW_S)
    final = value_at(step.time, step.d, step.end)
    if (final > step.threshold) != step.high:
        raise FigureError(f"{source}: D ends {'low' if step.high else 'high'} at {final:.4g} V, "
                          f"the ideal bit is {int(step.high)}")
    found = step.crossings()
    if not found:
        raise FigureError(f"{source}: D does not cross VDD/2 after the step")
    return found[-1] - step.begin


def decide_from_folder(folder: str | Path) -> dict[str, float]:
    figures = {}
    for step, name in DECIDE_FILES.items():
        path = Path(folder) / name
        figures[f"decide_{step}_us"] = 1e6 * decision_time(read_table(path), str(path))
    figures["decide_us"] = max(figures.values())
    return figures


# Hold bench

def held_decision(table: dict[str, list[float]], source: str) -> tuple[bool, float]:
    """Whether D lies on the wrong side of VDD/2 in the judged span at the end of the window, and
    its last crossing of VDD/2 within the window in seconds from the step, 0 without one."""
    step = step_decision(table, source, HOLD_WINDOW_S)
    _, judged = window(step.time, step.d, step.end - HOLD_JUDGED_S, step.end)
    wrong = any((value > step.threshold) != step.high for value in judged)
    found = step.crossings()
    return wrong, found[-1] - step.begin if found else 0.0


def hold_from_folder(folder: str | Path) -> dict[str, float]:
    figures = {}
    for step in HOLD_STEPS:
        path = Path(folder) / f"hold_{step}.txt"
        wrong, last_edge = held_decision(read_table(path), str(path))
        figures[f"hold_{step}_wrong"] = int(wrong)
        figures[f"hold_{step}_last_edge_us"] = 1e6 * last_edge
    figures["wrong_steps"] = sum(figures[f"hold_{step}_wrong"] for step in HOLD_STEPS)
    return figures


# Smallstep bench

def final_output(table: dict[str, list[float]], source: str) -> tuple[float, float]:
    """IIN and IOUT of the one row of a DC operating point."""
    iin = column(table, "i(vin)", source)
    iout = column(table, "i(vout)", source)
    if len(iout) != 1:
        raise FigureError(f"{source}: {len(iout)} rows, an operating point has one")
    return iin[0], iout[0]


def recover_time(table: dict[str, list[float]], final: float, source: str) -> float:
    """Last time after the step at which |IOUT - final| > RECOVER_BAND_A, in seconds from the step."""
    time, begin, end = after_step(table, source, RECOVER_WINDOW_S)
    iout = column(table, "i(vout)", source)
    window_time, window_iout = window(time, iout, begin, end)
    error = [value - final for value in window_iout]

    outside = [index for index, value in enumerate(error) if abs(value) > RECOVER_BAND_A]
    if not outside:
        raise FigureError(f"{source}: IOUT never leaves the {RECOVER_BAND_A * 1e9:g} nA band "
                          f"after the step")
    last = outside[-1]
    if last == len(error) - 1:
        raise FigureError(f"{source}: IOUT is {error[-1] * 1e9:.4g} nA from its DC final value "
                          f"{RECOVER_WINDOW_S * 1e6:g} us after the step")

    return band_crossing(window_time, error, last, RECOVER_BAND_A) - begin


def band_crossing(time: list[float], error: list[float], last: int, band: float) -> float:
    """Time at which error, outside +/-band at index last and inside after it, meets the band edge."""
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def overshoot(table: dict[str, list[float]], final: float, source: str) -> float:
    """Greatest excursion of IOUT past its DC final value, in per cent of the output step."""
    time, begin, end = after_step(table, source, RECOVER_WINDOW_S)
    iout = column(table, "i(vout)", source)
    start = value_at(time, iout, begin)
    if abs(final - start) < RECOVER_BAND_A:
        raise FigureError(f"{source}: the output steps by {(final - start) * 1e9:.4g} nA, "
                          f"too little for an overshoot")
    _, window_iout = window(time, iout, begin, end)
    sense = math.copysign(1.0, final - start)
    beyond = max(sense * (value - final) for value in window_iout)
    return 100 * max(beyond, 0.0) / abs(final - start)


def step_table(folder: Path, step: str) -> tuple[dict[str, list[float]], float, str]:
    """The transient of one step, its DC final IOUT and the transient's file name."""
    path = folder / f"smallstep_{step}.txt"
    final_path = folder / f"smallstep_{step}_final.txt"
    table = read_table(path)
    final_iin, final_iout = final_output(read_table(final_path), final_path.name)
    end_iin = column(table, "i(vin)", path.name)[-1]
    if abs(end_iin - final_iin) > FINAL_INPUT_MATCH_A:
        raise FigureError(f"{final_path.name}: IIN = {final_iin * 1e9:.6g} nA, the transient "
                          f"ends at {end_iin * 1e9:.6g} nA")
    return table, final_iout, path.name


def step_recover_time(folder: Path, step: str) -> float:
    return recover_time(*step_table(folder, step))


def step_overshoot(folder: str | Path, step: str) -> float:
    return overshoot(*step_table(Path(folder), step))


def smallstep_from_folder(folder: str | Path) -> dict[str, float]:
    """Recover time of each step; any step without one fails them all, naming every such step."""
    times = {}
    failures = []
    for step in SMALLSTEP_STEPS:
        try:
            times[step] = 1e6 * step_recover_time(Path(folder), step)
        except FigureError as error:
            failures.append(str(error))
    if failures:
        recovered = ", ".join(f"{step} in {value:.4g} us" for step, value in times.items())
        raise FigureError("; ".join(failures) + (f" (recovered {recovered})" if recovered else ""))
    figures = {f"recover_{step}_us": value for step, value in times.items()}
    figures["recover_us"] = max(times.values())
    for step in LINEAR_STEPS:
        figures[f"overshoot_{step}_pct"] = step_overshoot(folder, step)
    return figures


BENCHES = {"residue": residue_from_folder, "decide": decide_from_folder,
           "hold": hold_from_folder, "smallstep": smallstep_from_folder}


def format_figure(value: float) -> str:
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.6g}"


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m bomcellsizer.figures {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except FigureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
