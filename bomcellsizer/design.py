"""Sizing records and the netlist generator of the blocks."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

GRID_UM = 0.01
W_MIN_UM = 0.3
L_MAX_UM = 10.0
L_MIN_UM = {"nmos": 0.6, "pmos": 0.5}
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

STAGE_PORTS = ("IIN", "IREF", "IOUT", "D", "VDD", "VSS")
STAGE_LABELS = ("VX",)


class SizingError(ValueError):
    """A sizing file that cannot give a netlist."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    group: str

    def spice(self) -> str:
        if self.kind == "cmim":
            return f"X{self.name} {self.d} {self.s} cap_cmim w={self.w:.2f}u l={self.l:.2f}u"
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {MODEL[self.kind]} "
                f"w={self.w:.2f}u l={self.l:.2f}u ng=1")


@dataclass
class Circuit:
    name: str
    ports: tuple[str, ...]
    labels: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)

    def nets(self) -> list[str]:
        seen: dict[str, None] = {}
        for device in self.devices:
            for net in (device.d, device.g, device.s, device.b):
                if net:
                    seen.setdefault(net, None)
        return list(seen)

    def groups(self) -> dict[str, list[Device]]:
        out: dict[str, list[Device]] = {}
        for device in self.devices:
            out.setdefault(device.group, []).append(device)
        return out

    def spice(self, header: str) -> str:
        lines = [f"* {header}", f".subckt {self.name} {' '.join(self.ports)}"]
        for group, devices in self.groups().items():
            lines.append(f"* {group}")
            lines.extend(device.spice() for device in devices)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


# Sizing file access

def load_sizing(path: str | Path) -> dict:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from error
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from error


def _get(sizing: dict, key: str):
    node = sizing
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizingError(f"missing key {key}")
        node = node[part]
    return node


def _number(sizing: dict, key: str) -> float:
    value = _get(sizing, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"key {key} must be a number, not {value!r}")
    return float(value)


def _count(sizing: dict, key: str) -> int:
    value = _get(sizing, key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"key {key} must be a whole number of at least 1, not {value!r}")
    return value


def _on_grid(value: float) -> bool:
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    stack: int


def _size(sizing: dict, key: str, kind: str) -> Size:
    w = _number(sizing, f"{key}.w")
    l = _number(sizing, f"{key}.l")
    node = _get(sizing, key)
    stack = _count(sizing, f"{key}.stack") if "stack" in node else 1
    for name, value in (("w", w), ("l", l)):
        if not _on_grid(value):
            raise SizingError(f"key {key}.{name} = {value} is off the {GRID_UM} um grid")
    if w < W_MIN_UM:
        raise SizingError(f"key {key}.w = {w} is below {W_MIN_UM} um")
    if not L_MIN_UM[kind] <= l <= L_MAX_UM:
        raise SizingError(f"key {key}.l = {l} is outside {L_MIN_UM[kind]} to {L_MAX_UM} um for {kind}")
    return Size(w, l, stack)


def _copy(unit: Size, base: int, ratio: float, key: str) -> tuple[Size, int]:
    """Units in parallel for a ratio of at least one unit, a series stack of units below it."""
    if ratio * base >= 1:
        return unit, _ratio_count(base, ratio, key)
    return Size(unit.w, unit.l, unit.stack * _ratio_count(1, 1 / (ratio * base), key)), 1


def _ratio_count(base: int, ratio: float, key: str) -> int:
    count = base * ratio
    if abs(count - round(count)) > 1e-9 or round(count) < 1:
        raise SizingError(f"key {key} = {ratio} does not give a whole number of units from {base}")
    return int(round(count))


# Stage topology

class _Builder:
    def __init__(self, circuit: Circuit):
        self.circuit = circuit

    def add(self, name: str, kind: str, d: str, g: str, s: str, size: Size, group: str,
            units: int = 1) -> None:
        body = "VSS" if kind == "nmos" else "VDD"
        for unit in range(1, units + 1):
            base = f"{name}_{unit}" if units > 1 else name
            top = d
            for level in range(1, size.stack + 1):
                bottom = s if level == size.stack else f"{base}_s{level}"
                device_name = f"{base}_{level}" if size.stack > 1 else base
                self.circuit.devices.append(
                    Device(device_name, kind, top, g, bottom, body, size.w, size.l, group))
                top = bottom

    def capacitor(self, name: str, top: str, bottom: str, side_um: float, group: str) -> None:
        self.circuit.devices.append(
            Device(name, "cmim", top, "", bottom, "", side_um, side_um, group))


def _opamp(build: _Builder, sizing: dict, name: str, plus: str, minus: str, out: str,
           input_kind: str) -> None:
    """Five-transistor OTA, output rising with plus - minus."""
    load_kind = "pmos" if input_kind == "nmos" else "nmos"
    key = f"opamp_{input_kind[0]}"
    pair = _size(sizing, f"{key}.pair", input_kind)
    load = _size(sizing, f"{key}.load", load_kind)
    tail = _size(sizing, f"opamp_{name}.tail", input_kind)
    tail_gate = "G3" if input_kind == "nmos" else "PB"
    rail = "VDD" if load_kind == "pmos" else "VSS"
    supply = "VSS" if input_kind == "nmos" else "VDD"
    group = f"opamp_{name}"
    left = f"{name}_LEFT"
    common = f"{name}_TAIL"
    pair_prefix = "MN" if input_kind == "nmos" else "MP"
    load_prefix = "MP" if load_kind == "pmos" else "MN"
    build.add(f"{pair_prefix}{name}P", input_kind, left, plus, common, pair, group)
    build.add(f"{pair_prefix}{name}M", input_kind, out, minus, common, pair, group)
    build.add(f"{load_prefix}{name}L", load_kind, left, left, rail, load, group)
    build.add(f"{load_prefix}{name}O", load_kind, out, left, rail, load, group)
    build.add(f"{pair_prefix}{name}T", input_kind, common, tail_gate, supply, tail, group)


def _compensation(build: _Builder, sizing: dict, name: str, gate: str, drain: str,
                  resistor_gate: str = "VDD") -> None:
    """Miller capacitor from the mirror gate to its drain, with a triode nulling resistor."""
    middle = f"{name}_CC"
    key = f"opamp_{name}.capacitor_side"
    side = _number(sizing, key)
    if not _on_grid(side) or side < 7.0:
        raise SizingError(f"key {key} = {side} must be on the grid and at least 7 um")
    build.capacitor(f"C{name}", gate, middle, side, "compensation")
    build.add(f"MN{name}Z", "nmos", middle, resistor_gate, drain,
              _size(sizing, f"opamp_{name}.resistor", "nmos"), "compensation")


def stage_circuit(sizing: dict) -> Circuit:
    a = _number(sizing, "stage.a")
    c = _number(sizing, "stage.c")
    keepalive = _number(sizing, "stage.keepalive")
    if not 0 < a <= 1:
        raise SizingError(f"key stage.a = {a} must lie in (0, 1]")
    if not 0 < c <= 0.5:
        raise SizingError(f"key stage.c = {c} must lie in (0, 0.5]")
    if not 0 < keepalive <= 0.25:
        raise SizingError(f"key stage.keepalive = {keepalive} must lie in (0, 0.25]")

    n_unit = _size(sizing, "unit.nmos", "nmos")
    p_unit = _size(sizing, "unit.pmos", "pmos")
    p_output_unit = _size(sizing, "unit.pmos_output", "pmos")
    n_input = _count(sizing, "mirror.input_units")
    p_turn = _count(sizing, "mirror.turnaround_units")
    n_turn = _ratio_count(n_input, a, "stage.a")
    n_compare = _ratio_count(n_input, c, "stage.c")
    p_out = _ratio_count(p_turn, 2 / a, "stage.a")
    p_compare = _ratio_count(p_turn, 2 * c / a, "stage.c")

    circuit = Circuit("adc_stage", STAGE_PORTS, STAGE_LABELS)
    build = _Builder(circuit)

    # input mirror, held at VX by A1
    build.add("MNIN", "nmos", "IIN", "G1", "VSS", n_unit, "mirror_n_in", n_input)
    build.add("MNTA", "nmos", "T", "G1", "VSS", n_unit, "mirror_n_in", n_turn)
    _opamp(build, sizing, "A1", "IIN", "VX", "G1", "pmos")
    _compensation(build, sizing, "A1", "G1", "IIN", "ZG")

    # turnaround, held at VX by A2, with the doubled output and the comparator copy
    build.add("MPTA", "pmos", "T", "G2", "VDD", p_unit, "mirror_p_out", p_turn)
    build.add("MPOU", "pmos", "IOUT", "G2", "VDD", p_output_unit, "mirror_p_out", p_out)
    build.add("MPCM", "pmos", "CMP", "G2", "VDD", p_unit, "mirror_p_out", p_compare)
    _opamp(build, sizing, "A2", "T", "VX", "G2", "nmos")
    _compensation(build, sizing, "A2", "G2", "T", "ZG")

    # The A1 and A2 nulling resistors are gated from a diode on VX fed by a G2 copy, so that
    # they follow 1/gm of MPTA and MNIN. A fixed resistor rings at full scale or puts the zero
    # in the right half-plane at IIN = 0.
    build.add("MPZS", "pmos", "ZG", "G2", "VDD", _size(sizing, "nulling_bias.copy", "pmos"),
              "compensation")
    build.add("MNZD", "nmos", "ZG", "ZG", "VX", _size(sizing, "nulling_bias.diode", "nmos"),
              "compensation")

    # reference mirror, held at VX by A3, with the subtraction and comparator copies
    build.add("MNRF", "nmos", "IREF", "G3", "VSS", n_unit, "mirror_n_ref", n_input)
    build.add("MNSB", "nmos", "SUBD", "G3", "VSS", n_unit, "mirror_n_ref", n_input)
    build.add("MNCR", "nmos", "CMP", "G3", "VSS", n_unit, "mirror_n_ref", n_compare)
    _opamp(build, sizing, "A3", "IREF", "VX", "G3", "nmos")
    _compensation(build, sizing, "A3", "G3", "IREF")
    build.add("MNSU", "nmos", "G3", "IREF", "IREF", _size(sizing, "startup", "nmos"), "startup")

    # keep-alive removal, twice the keep-alive from IOUT and 2c times it from the comparator node
    size, units = _copy(n_unit, n_input, 2 * keepalive, "stage.keepalive")
    build.add("MNKO", "nmos", "IOUT", "G3", "VSS", size, "mirror_n_ref", units)
    size, units = _copy(_size(sizing, "unit.nmos_removal", "nmos"), n_input, 2 * c * keepalive,
                        "stage.keepalive")
    build.add("MNKC", "nmos", "CMP", "G3", "VSS", size, "mirror_n_ref", units)

    # pMOS bias for the A1 tail and the starved inverters, its nMOS drain cascoded to VX
    build.add("MNPB", "nmos", "PBD", "G3", "VSS", _size(sizing, "bias.reference_n", "nmos"), "bias")
    build.add("MNPBC", "nmos", "PB", "VG", "PBD", _size(sizing, "bias.cascode", "nmos"), "bias")
    build.add("MPPB", "pmos", "PB", "PB", "VDD", _size(sizing, "bias.reference_p", "pmos"), "bias")

    # VG comes from a PB copy, so PB and VG can rest dead together. MPPBU bridges the cascode
    # until VG rises.
    build.add("MPPBU", "pmos", "PBD", "VG", "PB", _size(sizing, "bias.startup", "pmos"), "bias")

    # steered subtraction, its dump held at VX by a follower so SUBD never swings
    build.add("MNSWO", "nmos", "IOUT", "D", "SUBD", _size(sizing, "switch", "nmos"), "switch")
    build.add("MNSWD", "nmos", "DUMP", "DB", "SUBD", _size(sizing, "switch", "nmos"), "switch")
    build.add("MNDF", "nmos", "VDD", "VG", "DUMP", _size(sizing, "dump.follower", "nmos"), "switch")

    # VX replica and the dump follower's bias, both starved by pMOS bias copies
    starve = _size(sizing, "bias.starve", "pmos")
    inv_p = _size(sizing, "comparator.inverter_p", "pmos")
    inv_n = _size(sizing, "comparator.inverter_n", "nmos")
    # MPKA, the twin of MPX, takes half of MPXS's current into IIN as the keep-alive.
    build.add("MPXS", "pmos", "XS", "PB", "VDD", _size(sizing, "replica.source", "pmos"), "replica")
    build.add("MPX", "pmos", "VX", "VX", "XS", inv_p, "replica")
    build.add("MPKA", "pmos", "IIN", "VX", "XS", inv_p, "replica")
    build.add("MNX", "nmos", "VX", "VX", "VSS", inv_n, "replica", 2)
    build.add("MPGS", "pmos", "VG", "PB", "VDD", starve, "replica")
    build.add("MNGB", "nmos", "VG", "VG", "VX", _size(sizing, "dump.bias", "nmos"), "replica")

    # Traeff comparator
    build.add("MPC1S", "pmos", "C1S", "PB", "VDD", starve, "comparator")
    build.add("MPC1", "pmos", "X1", "CMP", "C1S", inv_p, "comparator")
    build.add("MNC1", "nmos", "X1", "CMP", "VSS", inv_n, "comparator")
    build.add("MNCF", "nmos", "VDD", "X1", "CMP", _size(sizing, "comparator.follower_n", "nmos"),
              "comparator")
    build.add("MPCF", "pmos", "VSS", "X1", "CMP", _size(sizing, "comparator.follower_p", "pmos"),
              "comparator")
    build.add("MPC2S", "pmos", "C2S", "PB", "VDD", _size(sizing, "comparator.second_source", "pmos"),
              "comparator")
    build.add("MPC2", "pmos", "X2", "X1", "C2S", _size(sizing, "comparator.output_p", "pmos"),
              "comparator")
    build.add("MNC2", "nmos", "X2", "X1", "VSS", _size(sizing, "comparator.output_n", "nmos"),
              "comparator")

    # DB and D come from unstarved inverters, because 0.25 uA charged D's wiring and load for 1.5 us.
    build.add("MPC3", "pmos", "DB", "X2", "VDD", _size(sizing, "comparator.output_p", "pmos"),
              "comparator")
    build.add("MNC3", "nmos", "DB", "X2", "VSS", _size(sizing, "comparator.output_n", "nmos"),
              "comparator")
    build.add("MPC4", "pmos", "D", "DB", "VDD", _size(sizing, "comparator.output_p", "pmos"),
              "comparator")
    build.add("MNC4", "nmos", "D", "DB", "VSS", _size(sizing, "comparator.output_n", "nmos"),
              "comparator")
    return circuit


BLOCKS = {"adc_stage": stage_circuit}


def block_circuit(block: str, sizing_path: str | Path) -> Circuit:
    if block not in BLOCKS:
        raise SizingError(f"unknown block {block}")
    return BLOCKS[block](load_sizing(sizing_path))


def write_netlist(block: str, sizing_path: str | Path, out_path: str | Path) -> Circuit:
    circuit = block_circuit(block, sizing_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(circuit.spice(
        f"{block}: generated by bomcellsizer.design from {sizing_path}, do not edit"))
    return circuit
