"""gm/ID tables of the 3.3 V devices from ngspice sweeps, in pygmid's table format."""

from __future__ import annotations

import functools
import math
import pickle
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bomcellsizer import spice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/gmid"
RUNS = ROOT / "build/runs_gmid"
KINDS = ("nmos", "pmos")
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)

# The kit's models stop at 10 um, so longer devices are series stacks of 10 um devices.
UNIT_L_UM = 10.0
W_UM = 1.0


class GmidError(RuntimeError):
    """A table that cannot be built, read or looked up."""


@dataclass(frozen=True)
class Grid:
    lengths: dict[str, tuple[float, ...]]
    vgs: tuple[float, ...]
    vds: tuple[float, ...]
    vsb: tuple[float, ...]

    def points(self) -> int:
        return len(self.vgs) * len(self.vds) * len(self.vsb)


def _steps(start: float, stop: float, step: float) -> tuple[float, ...]:
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


STACKS = (20.0, 50.0, 100.0, 200.0)
GRID = Grid(
    lengths={"nmos": (0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0) + STACKS,
             "pmos": (0.5, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0) + STACKS},
    vgs=_steps(0.0, 3.3, 0.025),
    vds=(0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.3, 1.65, 2.0, 2.5, 3.0, 3.3),
    vsb=(0.0, 0.5, 1.0, 1.5),
)

# The committed test fixture, tests/cases/gmid_fixture/
FIXTURE_GRID = Grid(
    lengths={"nmos": (0.6, 1.0, 10.0, 20.0, 100.0, 200.0),
             "pmos": (0.5, 1.0, 10.0, 20.0, 100.0, 200.0)},
    vgs=_steps(0.0, 3.3, 0.05),
    vds=(0.3, 1.0, 2.0),
    vsb=(0.0, 1.0),
)

# PSP operating-point values of each device in a stack. Intrinsic cgg, cgs and cgd leave out
# the overlaps cgsol, cgdol and the gate-bulk lp_cgbov, and cdd leaves out the junction cjd.
DEVICE_VALUES = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "lp_cgbov")
TOP_VALUES = ("cdd", "cds", "cjd")
QUANTITIES = ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CDD")


def stack_count(l_um: float) -> int:
    """Devices in series for a length, one below 10 um and 10 um each above."""
    if l_um <= UNIT_L_UM:
        return 1
    count = l_um / UNIT_L_UM
    if abs(count - round(count)) > 1e-9:
        raise GmidError(f"L = {l_um} um above {UNIT_L_UM:g} um is not a whole stack of 10 um devices")
    return int(round(count))


def device_length(l_um: float) -> float:
    return l_um if l_um <= UNIT_L_UM else UNIT_L_UM


# Sweep decks

def _instance(kind: str, entry: int, level: int, count: int) -> str:
    return f"x{entry}_{level}" if count > 1 else f"x{entry}"


def _parameter(kind: str, entry: int, level: int, count: int, value: str) -> str:
    return f"@n.{_instance(kind, entry, level, count)}.n{MODEL[kind]}[{value}]"


def _volts(value: float) -> str:
    return f"{value + 0.0:g}"


def raw_name(vds_index: int, vsb_index: int) -> str:
    return f"sweep_{vds_index}_{vsb_index}.raw"


def sweep_deck(kind: str, corner: str, temp: float, grid: Grid) -> str:
    """One DC sweep of VGS for each VDS and VSB, every length of the grid in parallel."""
    if kind not in KINDS:
        raise GmidError(f"no device kind {kind!r}, only {', '.join(KINDS)}")
    if corner not in CORNERS:
        raise GmidError(f"no MOS corner {corner!r}, only {', '.join(CORNERS)}")
    models = spice.models_dir(spice.KIT)
    # A pMOS is swept with every voltage mirrored, so the table holds magnitudes.
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/ID sweep of {MODEL[kind]} at {corner}, {temp:g} C",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner}",
             f".temp {temp:g}",
             ".options abstol=1e-15",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    saves = []
    for entry, l_um in enumerate(grid.lengths[kind]):
        count = stack_count(l_um)
        lines.append(f"vs{entry} d d{entry} 0")
        saves.append(f"i(vs{entry})")
        top = f"d{entry}"
        for level in range(count, 0, -1):
            bottom = "0" if level == 1 else f"n{entry}_{level - 1}"
            lines.append(f"{_instance(kind, entry, level, count)} {top} g {bottom} b {MODEL[kind]} "
                         f"w={W_UM:g}u l={device_length(l_um):g}u ng=1")
            top = bottom
            saves += [_parameter(kind, entry, level, count, value) for value in DEVICE_VALUES]
        saves += [_parameter(kind, entry, count, count, value) for value in TOP_VALUES]

    lines += [".control", "set num_threads=1", "save " + " ".join(saves)]
    step = grid.vgs[1] - grid.vgs[0]

    # Each sweep runs down from the top of VGS, where every device conducts and the operating
    # point converges at once. From VGS = 0 the off stacks' inner nodes float and ngspice falls
    # back to a transient operating point.
    for vsb_index, vsb in enumerate(grid.vsb):
        lines.append(f"alter vb dc = {_volts(-sign * vsb)}")
        for vds_index, vds in enumerate(grid.vds):
            lines += [f"alter vd dc = {_volts(sign * vds)}",
                      f"dc vg {_volts(sign * grid.vgs[-1])} {_volts(sign * grid.vgs[0])} "
                      f"{_volts(-sign * step)}",
                      f"write {raw_name(vds_index, vsb_index)}",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Raw files and stacks

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of a binary ngspice raw file with one real plot."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise GmidError(f"{path}: cannot read ({error.strerror})") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        variables = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise GmidError(f"{path}: garbled raw header") from error
    if not any(line.startswith("Flags: real") for line in header):
        raise GmidError(f"{path}: not a real plot")
    # ngspice wraps a saved instance value of no known type as v(@...)
    names = [re.sub(r"^v\((@.*)\)$", r"\1", line.split()[1]) for line in header[start:start + variables]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points or len(names) != variables:
        raise GmidError(f"{path}: holds {len(body)} bytes, not {points} points of {variables} values")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def _vector(vectors: dict[str, np.ndarray], name: str, path: Path) -> np.ndarray:
    key = name.lower()
    if key not in vectors:
        raise GmidError(f"{path}: no vector {name}")
    return vectors[key]


def stack_values(devices: list[dict[str, np.ndarray]], top: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Small-signal values of a series stack, devices listed from the source up.

    Each device carries the same current, so the node voltages follow from the gate, drain,
    source and body by a chain of conductances. The gate charge is summed with the internal
    nodes moving as they do at low frequency, which gives about 2/3 of the gate area in
    saturation, as for one long device. The drain capacitance is the top device's alone, so
    for a stack it leaves out the internal nodes, which charge through the top device.
    """

    def nodes(vg: float, vd: float, vs: float, vb: float):
        slope = np.zeros_like(devices[0]["gm"])
        offset = np.full_like(slope, vs)
        chain = [(slope, offset)]
        for device in devices:
            across = device["gm"] + device["gds"] + device["gmb"]
            slope = (1 + across * slope) / device["gds"]
            offset = (-device["gm"] * vg - device["gmb"] * vb + across * offset) / device["gds"]
            chain.append((slope, offset))
        current = (vd - chain[-1][1]) / chain[-1][0]
        return current, [slope * current + offset for slope, offset in chain]

    def gate_charge(moves: list[np.ndarray], vg: float):
        total = np.zeros_like(moves[0])
        for level, device in enumerate(devices):
            source, drain = moves[level], moves[level + 1]
            total += (device["cgg"] * vg - device["cgs"] * source - device["cgd"] * drain
                      + device["cgsol"] * (vg - source) + device["cgdol"] * (vg - drain)
                      + device["lp_cgbov"] * vg)
        return total

    gm, by_gate = nodes(1.0, 0.0, 0.0, 0.0)
    gds, by_drain = nodes(0.0, 1.0, 0.0, 0.0)
    _, by_source = nodes(0.0, 0.0, 1.0, 0.0)
    gmb, _ = nodes(0.0, 0.0, 0.0, 1.0)
    last = devices[-1]
    return {
        "GM": gm,
        "GDS": gds,
        "GMB": gmb,
        "CGG": gate_charge(by_gate, 1.0),
        "CGD": -gate_charge(by_drain, 0.0),
        "CGS": -gate_charge(by_source, 0.0),
        "CDD": top["cdd"] - top["cds"] * by_drain[-2] + last["cgdol"] + top["cjd"],
    }


def reduce_folder(folder: Path, kind: str, grid: Grid) -> dict[str, np.ndarray]:
    """The swept quantities of one run folder as arrays over L, VGS, VDS and VSB."""
    shape = (len(grid.lengths[kind]), len(grid.vgs), len(grid.vds), len(grid.vsb))
    tables = {name: np.full(shape, np.nan) for name in QUANTITIES}
    for vsb_index in range(len(grid.vsb)):
        for vds_index in range(len(grid.vds)):
            path = folder / raw_name(vds_index, vsb_index)
            vectors = read_raw(path)
            sweep = np.abs(_vector(vectors, "v(v-sweep)", path))
            order = np.argsort(sweep)
            if len(sweep) != len(grid.vgs) or not np.allclose(sweep[order], grid.vgs, atol=1e-6):
                raise GmidError(f"{path}: the VGS points are not those of the grid")
            vectors = {name: vector[order] for name, vector in vectors.items()}
            for entry, l_um in enumerate(grid.lengths[kind]):
                count = stack_count(l_um)
                devices = [{value: _vector(vectors, _parameter(kind, entry, level, count, value), path)
                            for value in DEVICE_VALUES} for level in range(1, count + 1)]
                top = {value: _vector(vectors, _parameter(kind, entry, count, count, value), path)
                       for value in TOP_VALUES}
                values = stack_values(devices, top)
                values["ID"] = np.abs(_vector(vectors, f"i(vs{entry})", path))
                for name in QUANTITIES:
                    tables[name][entry, :, vds_index, vsb_index] = values[name]
    for name, table in tables.items():
        if not np.all(np.isfinite(table)):
            raise GmidError(f"{folder}: {name} has values that are not finite")
    return tables


# Tables

def table_name(kind: str, corner: str, temp: float) -> str:
    return f"{kind}_{corner}_{temp:g}.pkl"


def table_dict(kind: str, corner: str, temp: float, grid: Grid, tables: dict[str, np.ndarray],
               info: str) -> dict:
    """pygmid's table layout, with L and W in um."""
    return {
        "INFO": info,
        "CORNER": corner,
        "TEMP": float(temp) + 273.15,
        "NFING": 1,
        "W": W_UM,
        "L": np.array(grid.lengths[kind]),
        "VGS": np.array(grid.vgs),
        "VDS": np.array(grid.vds),
        "VSB": np.array(grid.vsb),
        **tables,
    }


def build(kinds=KINDS, corners=CORNERS, temps=TEMPS, grid: Grid = GRID, out: Path = TABLES,
          runs: Path | None = None, workers: int | None = None, kit: str = spice.KIT,
          info: str = "generated by python3 -m bomcellsizer tables", progress: bool = False) -> list[Path]:
    """Sweeps every kind, corner and temperature, one ngspice run each, and writes the tables."""
    spice.kit_root(kit)
    out = Path(out)
    runs = Path(runs or RUNS)
    cases = [(kind, corner, temp) for kind in kinds for corner in corners for temp in temps]
    jobs = [spice.Job(runs / f"{kind}_{corner}_{temp:g}", sweep_deck(kind, corner, temp, grid), kit=kit)
            for kind, corner, temp in cases]
    outcomes = spice.run_many(jobs, workers, progress=progress)
    failed = [str(outcome) for outcome in outcomes if isinstance(outcome, spice.SpiceError)]
    if failed:
        raise GmidError(f"{len(failed)} of {len(jobs)} sweeps failed, first: {failed[0]}")

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for (kind, corner, temp), outcome in zip(cases, outcomes):
        tables = reduce_folder(outcome.folder, kind, grid)
        path = out / table_name(kind, corner, temp)
        with open(path, "wb") as file:
            pickle.dump(table_dict(kind, corner, temp, grid, tables, info), file)
        for raw in outcome.folder.glob("*.raw"):
            raw.unlink()
        written.append(path)
    return written


def read_table(path: Path) -> dict:
    """A table file, checked for the keys and shapes that the lookups use."""
    try:
        with open(path, "rb") as file:
            table = pickle.load(file)
    except FileNotFoundError:
        raise GmidError(f"{path}: no table, build it with 'python3 -m bomcellsizer tables'") from None
    except (OSError, pickle.UnpicklingError, EOFError, ValueError, TypeError) as error:
        raise GmidError(f"{path}: not a table ({error})") from None
    if not isinstance(table, dict):
        raise GmidError(f"{path}: not a table")
    axes = ("L", "VGS", "VDS", "VSB")
    missing = [key for key in axes + QUANTITIES + ("W",) if key not in table]
    if missing:
        raise GmidError(f"{path}: no {', '.join(missing)}")
    shape = tuple(len(np.atleast_1d(table[axis])) for axis in axes)
    for name in QUANTITIES:
        values = np.asarray(table[name])
        if values.shape != shape:
            raise GmidError(f"{path}: {name} has shape {values.shape}, not {shape}")
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{path}: {name} has values that are not finite")
    for axis in axes:
        if np.any(np.diff(np.atleast_1d(table[axis])) <= 0):
            raise GmidError(f"{path}: the {axis} axis does not rise")
    return table


def load(kind: str, corner: str = "tt", temp: float = 27, folder: Path | None = None):
    """A pygmid Lookup of one table."""
    if kind not in KINDS:
        raise GmidError(f"no device kind {kind!r}, only {', '.join(KINDS)}")
    path = (Path(folder or TABLES) / table_name(kind, corner, temp)).resolve()
    try:
        stamp = path.stat()
    except OSError:
        stamp = None
    # The file's size and time are in the key, so a rebuilt or edited table is read again.
    return _lookup(str(path), (stamp.st_mtime_ns, stamp.st_size) if stamp else None)


@functools.lru_cache(maxsize=64)
def _lookup(path: str, stamp: tuple[int, int] | None):
    from pygmid import Lookup

    read_table(Path(path))
    return Lookup(path)


# Lookups

@dataclass(frozen=True)
class Point:
    """A device at a current; W-scaled values for the width asked, voltages as magnitudes."""

    vgs: float
    gm_id: float
    gm: float
    gds: float
    id_w: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    ft: float


def _bracket(axis: np.ndarray, value: float, name: str, logarithmic: bool) -> list[tuple[int, float]]:
    """The neighbouring grid indices of a value and their weights."""
    if not axis[0] <= value <= axis[-1]:
        raise GmidError(f"{name} = {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    upper = int(np.searchsorted(axis, value))
    if math.isclose(axis[upper], value, rel_tol=1e-9, abs_tol=1e-12):
        return [(upper, 1.0)]
    lower = upper - 1
    if logarithmic:
        weight = math.log(value / axis[lower]) / math.log(axis[upper] / axis[lower])
    else:
        weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return [(lower, 1.0 - weight), (upper, weight)]


def _nodes(table, l_um: float, vds: float, vsb: float) -> list[tuple[float, float, float, float]]:
    """Grid nodes around (L, VDS, VSB) with their weights, linear in VDS and VSB and in log L."""
    lengths = _bracket(table["L"], l_um, "L", logarithmic=True)
    drains = _bracket(table["VDS"], vds, "VDS", logarithmic=False)
    bodies = _bracket(table["VSB"], vsb, "VSB", logarithmic=False)
    return [(a * b * c, float(table["L"][i]), float(table["VDS"][j]), float(table["VSB"][k]))
            for i, a in lengths for j, b in drains for k, c in bodies]


def _blend(nodes: list[tuple[float, dict[str, float]]], name: str) -> float:
    """A weighted mean over grid nodes, geometric for the positive values, arithmetic for VGS."""
    if name == "vgs":
        return sum(weight * values[name] for weight, values in nodes)
    return math.exp(sum(weight * math.log(values[name]) for weight, values in nodes))


def _at_node(table, l_um: float, vds: float, vsb: float, id_w: float) -> dict[str, float]:
    vgs_axis = table["VGS"]
    density = np.atleast_1d(table.look_up("ID_W", VGS=vgs_axis, L=l_um, VDS=vds, VSB=vsb))
    # Drain leakage floors the current at the lowest VGS of a pMOS at high VDS, so the curve is
    # solved above its last fall, and a density on or below the fall fails.
    falls = np.flatnonzero(np.diff(density) <= 0)
    start = int(falls[-1]) + 1 if len(falls) else 0
    if start and not density[start] < id_w:
        raise GmidError(f"ID/W does not rise with VGS up to {id_w:.3g} A/um at L = {l_um:g} um, "
                        f"VDS = {vds:g} V, VSB = {vsb:g} V")
    density, vgs_axis = density[start:], vgs_axis[start:]
    if not density[0] < id_w < density[-1]:
        raise GmidError(f"ID/W = {id_w:.3g} A/um lies outside the table at L = {l_um:g} um, "
                        f"VDS = {vds:g} V, VSB = {vsb:g} V")

    # Log ID against VGS keeps the exponential below threshold, and gm and gds are taken as
    # ratios to ID at the same VGS, so both interpolation errors cancel.
    vgs = float(np.interp(math.log(id_w), np.log(density), vgs_axis))
    at = {name: float(table.look_up(name, VGS=vgs, L=l_um, VDS=vds, VSB=vsb))
          for name in ("ID", "GM", "GDS", "CGG", "CGS", "CGD", "CDD")}
    width = float(table["W"])
    return {"vgs": vgs, "gm_id": at["GM"] / at["ID"], "gds_id": at["GDS"] / at["ID"],
            **{name.lower(): at[name] / width for name in ("CGG", "CGS", "CGD", "CDD")}}


def operating_point(kind: str, l_um: float, current_a: float, w_um: float, vds: float,
                    vsb: float = 0.0, corner: str = "tt", temp: float = 27,
                    folder: Path | None = None) -> Point:
    """A device of W x L carrying a current.

    The device is solved at each neighbouring grid node of L, VDS and VSB for its current
    density, and the results are blended. Blending the solved points, not the currents at a
    fixed VGS, keeps the body effect and the 1/L of the current out of the interpolation.
    """
    if current_a <= 0 or w_um <= 0:
        raise GmidError(f"current {current_a} A and width {w_um} um must be positive")
    table = load(kind, corner, temp, folder)
    id_w = current_a / w_um
    nodes = [(weight, _at_node(table, length, drain, body, id_w))
             for weight, length, drain, body in _nodes(table, l_um, vds, vsb)]
    value = {name: _blend(nodes, name) for name in nodes[0][1]}
    gm = value["gm_id"] * current_a
    cgg = value["cgg"] * w_um
    return Point(vgs=value["vgs"], gm_id=value["gm_id"], gm=gm, gds=value["gds_id"] * current_a,
                 id_w=id_w, cgg=cgg, cgs=value["cgs"] * w_um, cgd=value["cgd"] * w_um,
                 cdd=value["cdd"] * w_um, ft=gm / (2 * math.pi * cgg))


def lookup(kind: str, out: str, gm_id: float, l_um: float, vds: float, vsb: float = 0.0,
           corner: str = "tt", temp: float = 27, folder: Path | None = None) -> float:
    """A ratio such as ID_W, GM_GDS or GM_CGG at a gm/ID, as the starter kit's look_up gives it.

    pygmid looks the ratio up at each neighbouring grid node, and the results are blended as
    in operating_point.
    """
    table = load(kind, corner, temp, folder)
    nodes = []
    for weight, length, drain, body in _nodes(table, l_um, vds, vsb):
        peak = float(np.max(table.look_up("GM_ID", VGS=table["VGS"], L=length, VDS=drain, VSB=body)))
        if not 0 < gm_id < peak:
            raise GmidError(f"gm/ID = {gm_id:g} /V lies outside the table at L = {length:g} um, "
                            f"VDS = {drain:g} V, VSB = {body:g} V, whose largest is {peak:.3g} /V")
        value = float(table.look_up(out, GM_ID=gm_id, L=length, VDS=drain, VSB=body))
        if not math.isfinite(value) or value <= 0:
            raise GmidError(f"{out} at gm/ID = {gm_id:g} /V, L = {length:g} um is {value}")
        nodes.append((weight, {out: value}))
    return _blend(nodes, out)


# Plot

def plot(out: Path, kinds=KINDS, l_um: float = 10.0, vds: float = 1.0, temp: float = 27,
         folder: Path | None = None, note: str = "") -> Path:
    """gm/ID against ID/W and ID/W against VGS at the five corners, a column a kind."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(2, len(kinds), figsize=(5 * len(kinds), 8), squeeze=False)
    for column, kind in enumerate(kinds):
        for corner in CORNERS:
            table = load(kind, corner, temp, folder)
            vgs = table["VGS"]
            density = table.look_up("ID_W", VGS=vgs, L=l_um, VDS=vds)
            shown = density > 1e-12
            axes[0][column].semilogx(density[shown], table.look_up("GM_ID", VGS=vgs, L=l_um, VDS=vds)[shown],
                                     label=corner)
            axes[1][column].semilogy(vgs[shown], density[shown], label=corner)
        axes[0][column].set_title(f"{MODEL[kind]}, L = {l_um:g} um, |VDS| = {vds:g} V, {temp:g} C")
        axes[0][column].set_xlabel("ID/W (A/um)")
        axes[0][column].set_ylabel("gm/ID (1/V)")
        axes[1][column].set_xlabel("|VGS| (V)")
        axes[1][column].set_ylabel("ID/W (A/um)")
        for axis in axes[:, column]:
            axis.grid(True, which="both", alpha=0.3)
            axis.legend()
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80, metadata={"Description": note})
    pyplot.close(figure)
    return out
