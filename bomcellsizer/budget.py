"""Mismatch error budget of the stage's residue points, and its supply current while converting."""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from bomcellsizer import design, equations, evaluate, gmid, spice

BLOCK = "adc_stage"
FULL_SCALE_A = 4e-6
IREF_A = 4e-6
IREF_HIGH_A = 4.4e-6
NEAR_A = 31.25e-9
SMALL_A = FULL_SCALE_A / 16
ABOVE_A = FULL_SCALE_A / 2 + NEAR_A
# The decide bench's step puts 2 IIN - IREF at +/-15.6 nA.
RESOLUTION_A = 15.625e-9
SIGMAS = 3
# IIN alternates between 0 and full scale every 4 us (DR24), so each gate line swings once each
# way in 8 us.
CONVERT_PERIOD_S = 8e-6
CHARGE_STEPS = 8

GROUPS = ("doubling", "iref_copy", "keepalive", "opamps")
GROUP_TITLES = {"doubling": "doubling path", "iref_copy": "IREF copy", "keepalive": "keep-alive chain",
                "opamps": "op-amps A1 and A2"}

# Split of the 0.27 % variance between the groups at the two judged points. At 0.25 uA the IREF
# copy carries nothing, and just above the threshold the keep-alive weighs an eighth as much.
SPLIT = {SMALL_A: {"doubling": 0.6, "keepalive": 0.3, "opamps": 0.1},
         ABOVE_A: {"doubling": 0.35, "iref_copy": 0.5, "keepalive": 0.05, "opamps": 0.1}}

# Matched devices must stay saturated at their largest current: 2 / (gm/ID), the strong-inversion
# overdrive, at most the drain voltage less this margin. Their gate line also stays within VX of
# the far rail, where the op-amps that drive it run out of range.
SATURATION_MARGIN_V = 0.1
# Bias copies whose drain no loop holds are read at 1 V across; 10 um devices hardly feel it.
BIAS_VDS_V = 1.0
BISECTION_TOLERANCE = 1e-6
DENSITY_TOLERANCE = 1e-3
# Beyond the tables' 200 um the lengths are read by their W/L from the longest stack.
CANDIDATE_LENGTHS_UM = (10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 400.0, 600.0, 800.0, 1000.0)

CAP_LIB = "cornerCAP.lib"
CAP_MODEL_LIB = "capacitors_mod.lib"


class BudgetError(ValueError):
    """A sizing, table or limit from which the budget cannot be made."""


# Limits

@dataclass(frozen=True)
class Limits:
    sigma_pct: float
    supply_a: float
    area_um2: float


def read_limits(root: Path = evaluate.ROOT) -> Limits:
    """The mc_gain_error, supply and area rows of the stage's locked limits."""
    path = root / "signoff" / f"{BLOCK}.limits.toml"
    try:
        specs = evaluate.spec_rows(BLOCK, root)
    except evaluate.ConfigError as error:
        raise BudgetError(str(error)) from None

    def bound(name: str, key: str) -> float:
        value = specs.get(name, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise BudgetError(f"{path}: row {name} has no positive {key}")
        return float(value)

    if specs.get("mc_gain_error", {}).get("statistic") != "3sigma":
        raise BudgetError(f"{path}: row mc_gain_error is not a 3-sigma row")
    return Limits(bound("mc_gain_error", "max") / SIGMAS, bound("supply", "max") * 1e-6,
                  bound("area", "max"))


# Bench points and weights

def bench_points(full_scale: float = FULL_SCALE_A) -> list[float]:
    """IIN at k/16 of full scale for k = 1 to 16 and half scale +/- 31.25 nA, rising."""
    points = [full_scale * k / 16 for k in range(1, 17)]
    return sorted(points + [full_scale / 2 - NEAR_A, full_scale / 2 + NEAR_A])


def decision(iin: float, iref: float) -> bool:
    return 2 * iin > iref


def weights(iin: float, iref: float, keepalive: float) -> dict[str, float]:
    """Each group's current at IOUT over IIN, which turns its ratio error into the figure's."""
    if not iin > 0 or not iref > 0 or keepalive < 0:
        raise BudgetError(f"no weights at IIN = {iin} A, IREF = {iref} A, keep-alive {keepalive} A")
    doubled = 2 * (iin + keepalive) / iin
    return {"doubling": doubled,
            "iref_copy": iref / iin if decision(iin, iref) else 0.0,
            "keepalive": 2 * keepalive / iin,
            "opamps": doubled}


def quadrature(values) -> float:
    values = list(values)
    for value in values:
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"a term of {value} cannot be summed")
    return math.sqrt(math.fsum(value * value for value in values))


@dataclass(frozen=True)
class Term:
    group: str
    weight: float
    ratio_sigma: float

    @property
    def pct(self) -> float:
        return 100 * self.weight * self.ratio_sigma


@dataclass(frozen=True)
class PointBudget:
    iin: float
    iref: float
    terms: tuple[Term, ...]

    @property
    def decision(self) -> bool:
        return decision(self.iin, self.iref)

    @property
    def total_pct(self) -> float:
        return quadrature(term.pct for term in self.terms)

    def term(self, group: str) -> Term:
        for term in self.terms:
            if term.group == group:
                return term
        raise BudgetError(f"no group {group} at IIN = {self.iin * 1e6:g} uA")


def largest_term(point: PointBudget) -> Term:
    """The group that weighs most at a point; the first listed of a tie."""
    if not point.terms:
        raise BudgetError(f"no terms at IIN = {point.iin * 1e6:g} uA")
    return max(point.terms, key=lambda term: term.pct)


def worst_point(points: list[PointBudget]) -> PointBudget:
    """The point of the largest total; the first listed of a tie."""
    if not points:
        raise BudgetError("no points")
    return max(points, key=lambda point: point.total_pct)


def judged(points: list[PointBudget], iin: float) -> PointBudget:
    for point in points:
        if math.isclose(point.iin, iin, rel_tol=1e-9):
            return point
    raise BudgetError(f"no point at IIN = {iin * 1e6:g} uA")


def meets(point: PointBudget, limit_pct: float) -> bool:
    return point.total_pct <= limit_pct


# Devices of the circuit

@dataclass(frozen=True)
class Side:
    """Parallel units of one named device, each a series stack; l is the stack's whole length."""

    name: str
    kind: str
    w: float
    l: float
    units: int

    @property
    def unit_area(self) -> float:
        return self.w * self.l

    @property
    def area(self) -> float:
        return self.unit_area * self.units


def base_name(device: design.Device) -> str:
    return device.name.split("_", 1)[0]


def side(circuit: design.Circuit, name: str) -> Side:
    devices = [device for device in circuit.devices if base_name(device) == name]
    if not devices:
        raise BudgetError(f"the circuit has no device {name}")
    kinds = {device.kind for device in devices}
    sizes = {(device.w, device.l) for device in devices}
    if len(kinds) != 1 or len(sizes) != 1 or devices[0].kind not in design.MODEL:
        raise BudgetError(f"{name} mixes kinds or sizes: {sorted(kinds)}, {sorted(sizes)}")
    inner = {device.s for device in devices} & {device.d for device in devices}
    units = sum(device.d not in inner for device in devices)
    if units < 1 or len(devices) % units:
        raise BudgetError(f"{name}: {len(devices)} devices do not make equal stacks")
    w, l = sizes.pop()
    return Side(name, devices[0].kind, w, l * len(devices) // units, units)


def line_sides(circuit: design.Circuit, line: str) -> list[Side]:
    names = dict.fromkeys(base_name(device) for device in circuit.devices
                          if device.g == line and device.kind in design.MODEL)
    return [side(circuit, name) for name in names]


def line_capacitors(circuit: design.Circuit, line: str) -> list[design.Device]:
    return [device for device in circuit.devices if device.kind == "cmim" and line in (device.d, device.s)]


# Tables

class Tables:
    """gm/ID lookups at one MOS corner and temperature, each point computed once."""

    def __init__(self, process: str, temp: float, folder: Path | None = None, source=gmid):
        self.process = process
        self.temp = temp
        self.folder = folder
        self.source = source
        self.points: dict[tuple, gmid.Point] = {}
        self.lengths: dict[str, float] = {}

    def point(self, kind: str, l_um: float, current: float, w_um: float, vds: float,
              vsb: float = 0.0) -> gmid.Point:
        """A device's operating point; a stack longer than the tables' is read by its W/L.

        Beyond the longest table length the device is read as one of that length with the same
        W/L and current, which gives its VGS and gm/ID. The long-channel laws then scale gds as
        1/L, the gate capacitances as W L and cdd as W.
        """
        longest = self.longest(kind)
        if l_um <= longest * (1 + 1e-9):
            return self._point(kind, l_um, current, w_um, vds, vsb)
        scale = l_um / longest
        found = self._point(kind, longest, current, w_um / scale, vds, vsb)
        cgg = found.cgg * scale ** 2
        return gmid.Point(vgs=found.vgs, gm_id=found.gm_id, gm=found.gm, gds=found.gds / scale,
                          id_w=current / w_um, cgg=cgg, cgs=found.cgs * scale ** 2,
                          cgd=found.cgd * scale ** 2, cdd=found.cdd * scale,
                          ft=found.gm / (2 * math.pi * cgg))

    def longest(self, kind: str) -> float:
        """The table's longest device; a source without tables has none."""
        if kind not in self.lengths:
            loader = getattr(self.source, "load", None)
            if loader is None:
                self.lengths[kind] = math.inf
            else:
                try:
                    self.lengths[kind] = float(loader(kind, self.process, self.temp, self.folder)["L"][-1])
                except gmid.GmidError as error:
                    raise BudgetError(str(error)) from None
        return self.lengths[kind]

    def _point(self, kind: str, l_um: float, current: float, w_um: float, vds: float,
               vsb: float) -> gmid.Point:
        key = (kind, round(l_um, 6), current, round(w_um, 9), round(vds, 6), round(vsb, 6))
        if key not in self.points:
            try:
                found = self.source.operating_point(kind, l_um, current, w_um, vds, vsb,
                                                    corner=self.process, temp=self.temp,
                                                    folder=self.folder)
            except gmid.GmidError as error:
                raise BudgetError(f"{kind} {w_um:g}/{l_um:g} um at {current:.4g} A: {error}") from None
            values = (found.vgs, found.gm_id, found.gm, found.gds, found.cgg)
            if not all(math.isfinite(value) for value in values) or min(found.gm_id, found.cgg) <= 0 \
                    or found.gds < 0:
                raise BudgetError(f"{kind} {w_um:g}/{l_um:g} um at {current:.4g} A: the table gives "
                                  f"gm/ID {found.gm_id}, gds {found.gds}, cgg {found.cgg}")
            self.points[key] = found
        return self.points[key]

    def side_point(self, unit: Side, current: float, vds: float, vsb: float = 0.0) -> gmid.Point:
        """A side's unit at the side's current shared over its units."""
        return self.point(unit.kind, unit.l, current / unit.units, unit.w, vds, vsb)

    def diode(self, unit: Side, current: float) -> gmid.Point:
        """A diode-connected side, its drain at its gate."""
        vds = BIAS_VDS_V
        for _ in range(6):
            found = self.side_point(unit, current, vds)
            if abs(found.vgs - vds) < 1e-4:
                break
            vds = round(found.vgs, 4)
        return found

    def current_at(self, unit: Side, vgs: float, vds: float, guess: float, vsb: float = 0.0) -> float:
        """The side's current at a gate voltage, found by bisection in log current."""
        # Small steps keep the bracket inside the table when the guess is close.
        step = 1.25
        low, high = guess / step, guess * step
        for _ in range(64):
            if self.side_point(unit, low, vds, vsb).vgs <= vgs:
                break
            low /= step
        else:
            raise BudgetError(f"{unit.name} carries less than {low:.3g} A at {vgs:.3f} V")
        for _ in range(64):
            if self.side_point(unit, high, vds, vsb).vgs >= vgs:
                break
            high *= step
        else:
            raise BudgetError(f"{unit.name} carries more than {high:.3g} A at {vgs:.3f} V")
        while high / low > 1 + BISECTION_TOLERANCE:
            middle = math.sqrt(low * high)
            if self.side_point(unit, middle, vds, vsb).vgs < vgs:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


def corner_of(name: str) -> evaluate.Corner:
    try:
        return evaluate.load_config(BLOCK).corner(name)
    except evaluate.ConfigError as error:
        raise BudgetError(str(error)) from None


# MIM capacitance from the kit

def read_cmim(cap_corner: str, kit: str = spice.KIT) -> tuple[float, float]:
    """The MIM area capacitance in F/um2 and the perimeter one in F/um at a cap corner."""
    try:
        models = spice.models_dir(kit)
    except spice.SpiceError as error:
        raise BudgetError(str(error)) from None
    try:
        corners = (models / CAP_LIB).read_text()
        model = (models / CAP_MODEL_LIB).read_text()
    except OSError as error:
        raise BudgetError(f"{models}: cannot read the MIM models ({error.strerror})") from None
    section = re.search(rf"^\.LIB\s+cap_{re.escape(cap_corner)}\s*$(.*?)^\.ENDL",
                        corners, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    area = section and re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", section.group(1),
                                 re.IGNORECASE | re.MULTILINE)
    perimeter = re.search(r"^\.model\s+cmim_core\s+C\s*\(.*\bCJSW=(\S+?)[\s)]", model,
                          re.IGNORECASE | re.MULTILINE)
    if not area or not perimeter:
        raise BudgetError(f"{models}: no cap_carea of cap_{cap_corner} or no CJSW of cmim_core")
    try:
        factors = [float(part) for part in area.group(1).split("*")]
        per_perimeter = float(perimeter.group(1))
    except ValueError:
        raise BudgetError(f"{models}: cap_carea {area.group(1)} or CJSW {perimeter.group(1)} "
                          "is no number") from None
    return math.prod(factors), per_perimeter


def cmim_capacitance(device: design.Device, cmim: tuple[float, float]) -> float:
    per_area, per_perimeter = cmim
    return per_area * device.w * device.l + per_perimeter * 2 * (device.w + device.l)


# The stage at one corner

@dataclass(frozen=True)
class Bias:
    """Currents of the bias copies and the held voltage VX, at one input."""

    vx: float
    currents: dict[str, float]


@dataclass
class Stage:
    """The stage's sizing read through the netlist generator, at one corner."""

    sizing: dict
    tables: Tables
    vdd: float
    iref: float = IREF_A
    mismatch: dict[str, equations.Mismatch] = field(default_factory=dict)
    # A budget model of a topology whose matched path carries this share of IREF as keep-alive,
    # in place of the sizing's share. The netlist keeps the sizing's.
    keepalive_model: float | None = None

    def __post_init__(self):
        try:
            self.circuit = design.stage_circuit(self.sizing)
        except design.SizingError as error:
            raise BudgetError(f"sizing: {error}") from None
        stage = self.sizing["stage"]
        self.a, self.c, self.keepalive_share = stage["a"], stage["c"], stage["keepalive"]
        if self.keepalive_model is not None:
            self.keepalive_share = self.keepalive_model
        if not self.mismatch:
            try:
                self.mismatch = equations.read_mismatch()
            except equations.EquationError as error:
                raise BudgetError(str(error)) from None
        self.sides: dict[str, Side] = {}
        self.biases: dict[float, Bias] = {}
        self.fixed: Bias | None = None
        twins = self.side("MPX"), self.side("MPKA")
        if (twins[0].w, twins[0].l, twins[0].units) != (twins[1].w, twins[1].l, twins[1].units):
            raise BudgetError("MPX and MPKA differ, and the keep-alive split assumes twins")

    @property
    def ika(self) -> float:
        return self.keepalive_share * self.iref

    def side(self, name: str) -> Side:
        if name not in self.sides:
            self.sides[name] = side(self.circuit, name)
        return self.sides[name]

    # Operating points

    def matched_vds(self, kind: str, vx: float) -> float:
        return vx if kind == "nmos" else self.vdd - vx

    def copy(self, reference: str, reference_current: float, reference_vds: float, name: str,
             vds: float) -> float:
        """The current of a side on the reference side's gate line."""
        reference_side, copy_side = self.side(reference), self.side(name)
        if reference_current == 0:
            return 0.0
        if (copy_side.kind, copy_side.w, copy_side.l, vds) == \
                (reference_side.kind, reference_side.w, reference_side.l, reference_vds):
            return reference_current * copy_side.units / reference_side.units
        vgs = self.tables.side_point(reference_side, reference_current, reference_vds).vgs
        guess = reference_current * (copy_side.w * copy_side.units / copy_side.l) \
            / (reference_side.w * reference_side.units / reference_side.l)
        return self.tables.current_at(copy_side, vgs, vds, guess)

    def bias(self, iin: float) -> Bias:
        """Bias currents and VX at an input, VX from the replica diode MNX.

        The IREF copies are solved once with VX at half scale. Only the turnaround line and
        MNZD's share of VX follow the input.
        """
        if iin not in self.biases:
            fixed = self.fixed_bias()
            currents = {**fixed.currents, **self._turnaround_currents(iin, fixed.vx)}
            into_vx = currents["MPX"] + currents["MPZS"] + currents["MPGS"]
            vx = round(self.tables.diode(self.side("MNX"), into_vx).vgs, 4)
            self.biases[iin] = Bias(vx, currents)
        return self.biases[iin]

    def fixed_bias(self) -> Bias:
        if self.fixed is None:
            vx = BIAS_VDS_V
            for _ in range(4):
                currents = {**self._reference_currents(vx),
                            **self._turnaround_currents(FULL_SCALE_A / 2, vx)}
                into_vx = currents["MPX"] + currents["MPZS"] + currents["MPGS"]
                vx = round(self.tables.diode(self.side("MNX"), into_vx).vgs, 4)
            self.fixed = Bias(vx, self._reference_currents(vx))
        return self.fixed

    def _reference_currents(self, vx: float) -> dict[str, float]:
        currents = {"MNRF": self.iref}
        for name in ("MNSB", "MNPB"):
            currents[name] = self.copy("MNRF", self.iref, vx, name, vx)
        for name in ("MNA2T", "MNA3T"):
            currents[name] = self.copy("MNRF", self.iref, vx, name, BIAS_VDS_V)
        pb_vds = self.tables.diode(self.side("MPPB"), currents["MNPB"]).vgs
        for name in ("MPXS", "MPA1T", "MPGS", "MPC1S", "MPC2S"):
            currents[name] = self.copy("MPPB", currents["MNPB"], pb_vds, name, BIAS_VDS_V)
        currents["MPPB"] = currents["MNPB"]
        currents["MPX"] = currents["MPKA"] = currents["MPXS"] / 2
        return currents

    def _turnaround_currents(self, iin: float, vx: float) -> dict[str, float]:
        p_vds = self.vdd - vx
        turnaround = self.a * (iin + self.ika)
        currents = {"MPTA": turnaround}
        for name in ("MPOU", "MPCM"):
            currents[name] = self.copy("MPTA", turnaround, p_vds, name, p_vds)
        currents["MPZS"] = self.copy("MPTA", turnaround, p_vds, "MPZS", BIAS_VDS_V)
        return currents

    # Mismatch of the groups

    def device_sigma(self, unit: Side, current: float, vds: float) -> float:
        found = self.tables.side_point(unit, current, vds)
        return equations.device_current_sigma(self.mismatch[unit.kind], found.gm_id,
                                              unit.w * 1e-6, unit.l * 1e-6)

    def mirror(self, first: str, first_current: float, first_vds: float, second: str,
               second_current: float, second_vds: float) -> float:
        """Ratio sigma of two sides from the Pelgrom error of each side's units."""
        one, two = self.side(first), self.side(second)
        return equations.mirror_ratio_sigma(self.device_sigma(one, first_current, first_vds),
                                            one.units,
                                            self.device_sigma(two, second_current, second_vds),
                                            two.units)

    def doubling(self, iin: float) -> float:
        vx = self.bias(iin).vx
        held = iin + self.ika
        n_vds, p_vds = self.matched_vds("nmos", vx), self.matched_vds("pmos", vx)
        return math.hypot(self.mirror("MNIN", held, n_vds, "MNTA", self.a * held, n_vds),
                          self.mirror("MPTA", self.a * held, p_vds, "MPOU", 2 * held, p_vds))

    def iref_copy(self) -> float:
        vx = self.bias(FULL_SCALE_A / 2).vx
        return self.mirror("MNRF", self.iref, vx, "MNSB", self.iref, vx)

    def keepalive_sources(self, removal: str, removal_current: float) -> list[float]:
        """The chain from G3 through MNPB, MPPB and MPXS to the MPKA share, against a removal."""
        bias = self.bias(FULL_SCALE_A / 2)
        currents, vx = bias.currents, bias.vx
        twin_vds = self.tables.diode(self.side("MPX"), currents["MPX"]).vgs
        pb_vds = self.tables.diode(self.side("MPPB"), currents["MPPB"]).vgs
        return [self.mirror("MNPB", currents["MNPB"], vx, removal, removal_current, vx),
                self.mirror("MPPB", currents["MPPB"], pb_vds, "MPXS", currents["MPXS"], BIAS_VDS_V),
                # MPKA's share of MPXS moves by half the twins' ratio error.
                self.mirror("MPX", currents["MPX"], twin_vds, "MPKA", currents["MPKA"], twin_vds) / 2]

    def keepalive(self) -> float:
        return quadrature(self.keepalive_sources("MNKO", 2 * self.ika))

    def opamp_offset(self, name: str) -> float:
        """Input offset sigma in V of A1 or A2, the pair's and the load's ratio over the pair's gm/ID.

        The pair is read with its source on its body, at VSB = 0.
        """
        bias = self.bias(FULL_SCALE_A / 2)
        pair_kind = "pmos" if name == "A1" else "nmos"
        pair_prefix, load_prefix = ("MP", "MN") if pair_kind == "pmos" else ("MN", "MP")
        half = bias.currents[f"{pair_prefix}{name}T"] / 2
        pair, load = f"{pair_prefix}{name}P", f"{load_prefix}{name}L"
        load_vds = self.tables.diode(self.side(load), half).vgs
        pair_ratio = self.mirror(pair, half, BIAS_VDS_V, f"{pair_prefix}{name}M", half, BIAS_VDS_V)
        load_ratio = self.mirror(load, half, load_vds, f"{load_prefix}{name}O", half, load_vds)
        gm_id = self.tables.side_point(self.side(pair), half, BIAS_VDS_V).gm_id
        return math.hypot(pair_ratio, load_ratio) / gm_id

    def drain_sensitivity(self, name: str, current: float, vx: float) -> float:
        """gds/ID of a matched side at its drain voltage, in triode as well as in saturation."""
        unit = self.side(name)
        found = self.tables.side_point(unit, current, self.matched_vds(unit.kind, vx))
        return found.gds * unit.units / current

    def opamps(self, iin: float) -> float:
        """Ratio error of the doubling path from the A1 and A2 offsets.

        A1's offset moves MNIN's drain, A2's moves the turnaround node T, which is the drain of
        both MNTA and MPTA, while IOUT stays at VX.
        """
        vx = self.bias(iin).vx
        held = iin + self.ika
        input_side = self.drain_sensitivity("MNIN", held, vx)
        turnaround = (self.drain_sensitivity("MNTA", self.a * held, vx)
                      + self.drain_sensitivity("MPTA", self.a * held, vx))
        return math.hypot(input_side * self.opamp_offset("A1"), turnaround * self.opamp_offset("A2"))

    def point(self, iin: float) -> PointBudget:
        weight = weights(iin, self.iref, self.ika)
        sigma = {"doubling": self.doubling(iin),
                 "iref_copy": self.iref_copy() if weight["iref_copy"] else 0.0,
                 "keepalive": self.keepalive() if weight["keepalive"] else 0.0,
                 "opamps": self.opamps(iin)}
        return PointBudget(iin, self.iref, tuple(Term(group, weight[group], sigma[group])
                                                 for group in GROUPS))

    def comparator_offset(self) -> dict[str, float]:
        """One-sigma offset terms in A, referred to 2 IIN - IREF at the threshold."""
        iin = self.iref / 2
        bias = self.bias(iin)
        vx, currents = bias.vx, bias.currents
        held = iin + self.ika
        n_vds, p_vds = self.matched_vds("nmos", vx), self.matched_vds("pmos", vx)
        leg = 2 * self.c * held * math.hypot(
            self.mirror("MNIN", held, n_vds, "MNTA", self.a * held, n_vds),
            self.mirror("MPTA", self.a * held, p_vds, "MPCM", 2 * self.c * held, p_vds))
        keepalive = 2 * self.c * self.ika * quadrature(
            self.keepalive_sources("MNKC", 2 * self.c * self.ika)) if self.ika else 0.0
        reference = self.c * self.iref * self.mirror("MNRF", self.iref, n_vds, "MNCR",
                                                     self.c * self.iref, n_vds)
        # The first inverter trips where MNC1 carries MPC1S's current, VX where MNX carries the
        # replica's; the difference moves the drains of MPCM, MNCR and MNKC off VX.
        starve = currents["MPC1S"]
        into_vx = currents["MPX"] + currents["MPZS"] + currents["MPGS"]
        trip_ratio = math.hypot(self.mirror("MNX", into_vx, vx, "MNC1", starve, vx),
                                self.mirror("MPXS", currents["MPXS"], BIAS_VDS_V, "MPC1S", starve,
                                            BIAS_VDS_V))
        trip = trip_ratio / self.tables.side_point(self.side("MNC1"), starve, vx).gm_id
        drains = sum(self.tables.side_point(self.side(name), current, vds).gds
                     * self.side(name).units
                     for name, current, vds in (("MPCM", 2 * self.c * held, p_vds),
                                                ("MNCR", self.c * self.iref, n_vds),
                                                ("MNKC", 2 * self.c * self.ika, n_vds))
                     if current > 0)
        return {"leg": leg / self.c, "keepalive": keepalive / self.c,
                "reference": reference / self.c, "trip": trip * drains / self.c}

    # Supply

    def supply_branches(self, iin: float) -> dict[str, float]:
        """Currents into VDD by branch; with D low the subtraction copy and the second inverter draw."""
        currents = self.bias(iin).currents
        branches = {"turnaround MPTA": currents["MPTA"], "output MPOU": currents["MPOU"],
                    "comparator copy MPCM": currents["MPCM"], "A1 tail": currents["MPA1T"],
                    "A2 load legs": currents["MNA2T"], "A3 load legs": currents["MNA3T"],
                    "pMOS bias diode MPPB": currents["MPPB"],
                    "replica and keep-alive source MPXS": currents["MPXS"],
                    "dump follower bias MPGS": currents["MPGS"],
                    "comparator first inverter MPC1S": currents["MPC1S"],
                    "nulling-resistor bias MPZS": currents["MPZS"]}
        if not decision(iin, self.iref):
            branches["dump follower MNDF"] = currents["MNSB"]
            branches["comparator second inverter MPC2S"] = currents["MPC2S"]
        return branches

    def supply(self, iin: float) -> float:
        return math.fsum(self.supply_branches(iin).values())

    def line_gate(self, line: str, reference: str, iin: float) -> tuple[float, dict[str, float]]:
        """The line's gate voltage and each side's cgg on it at an input."""
        bias = self.bias(iin)
        current = self._line_current(reference, iin)
        reference_vds = self.matched_vds(self.side(reference).kind, bias.vx)
        vgs = self.tables.side_point(self.side(reference), current, reference_vds).vgs
        caps = {}
        for unit in line_sides(self.circuit, line):
            vds = self._line_vds(unit.name, bias.vx)
            unit_current = current if unit.name == reference else \
                self.copy(reference, current, reference_vds, unit.name, vds)
            caps[unit.name] = self.tables.side_point(unit, unit_current, vds).cgg * unit.units
        return vgs, caps

    def line_charge(self, line: str, reference: str, cmim: tuple[float, float],
                    full_scale: float = FULL_SCALE_A) -> dict[str, float]:
        """Gate charge of a line over its swing from IIN = 0 to full scale, by side and capacitor.

        Each side's cgg is integrated over the swing by the trapezoid rule on CHARGE_STEPS
        steps of IIN.
        """
        steps = [self.line_gate(line, reference, full_scale * step / CHARGE_STEPS)
                 for step in range(CHARGE_STEPS + 1)]
        charges = {name: math.fsum((steps[step][1][name] + steps[step + 1][1][name]) / 2
                                   * abs(steps[step + 1][0] - steps[step][0])
                                   for step in range(CHARGE_STEPS))
                   for name in steps[0][1]}
        swing = abs(steps[-1][0] - steps[0][0])
        for device in line_capacitors(self.circuit, line):
            charges[device.name] = cmim_capacitance(device, cmim) * swing
        return {"swing": swing, **charges}

    def point_current(self, name: str, iin: float) -> float:
        """The design current of a matched side at an input."""
        held = iin + self.ika
        currents = {"MNIN": held, "MNTA": self.a * held, "MPTA": self.a * held, "MPOU": 2 * held,
                    "MPCM": 2 * self.c * held, "MNRF": self.iref, "MNSB": self.iref,
                    "MPX": self.ika, "MPKA": self.ika}
        if name not in currents:
            raise BudgetError(f"{name} has no design current")
        return currents[name]

    def _line_current(self, reference: str, iin: float) -> float:
        return self.point_current(reference, iin)

    def _line_vds(self, name: str, vx: float) -> float:
        matched = {"MNIN", "MNTA", "MPTA", "MPOU", "MPCM"}
        return self.matched_vds(self.side(name).kind, vx) if name in matched else BIAS_VDS_V


def stage_at(sizing: dict, corner: str = "tt", iref: float = IREF_A, folder: Path | None = None,
             source=gmid) -> Stage:
    found = corner_of(corner)
    return Stage(sizing, Tables(found.process, found.temp, folder, source), found.vdd, iref)


# Budget over the bench points

@dataclass(frozen=True)
class Budget:
    corner: str
    points: list[PointBudget]
    comparator: dict[str, float]
    limits: Limits

    @property
    def comparator_sigma(self) -> float:
        return quadrature(self.comparator.values())

    @property
    def small(self) -> PointBudget:
        return judged(self.points, SMALL_A)

    @property
    def above(self) -> PointBudget:
        return judged(self.points, ABOVE_A)

    @property
    def met(self) -> bool:
        return all(meets(point, self.limits.sigma_pct) for point in (self.small, self.above))

    @property
    def comparator_met(self) -> bool:
        return SIGMAS * self.comparator_sigma <= RESOLUTION_A


def budget(stage: Stage, limits: Limits, corner: str = "tt") -> Budget:
    return Budget(corner, [stage.point(iin) for iin in bench_points()], stage.comparator_offset(),
                  limits)


# Supply while converting

@dataclass(frozen=True)
class Converting:
    """Average VDD current while IIN alternates between 0 and full scale (DR24)."""

    dc_low: float
    dc_high: float
    charges: dict[str, dict[str, float]]
    period: float = CONVERT_PERIOD_S

    @property
    def dc(self) -> float:
        return (self.dc_low + self.dc_high) / 2

    def line_charge(self, line: str) -> float:
        return math.fsum(value for name, value in self.charges[line].items() if name != "swing")

    @property
    def gate(self) -> float:
        return math.fsum(self.line_charge(line) for line in self.charges) / self.period

    @property
    def average(self) -> float:
        return self.dc + self.gate


LINES = {"G1": "MNIN", "G2": "MPTA"}


def converting(stage: Stage, cmim: tuple[float, float]) -> Converting:
    charges = {line: stage.line_charge(line, reference, cmim) for line, reference in LINES.items()}
    return Converting(stage.supply(0.0), stage.supply(FULL_SCALE_A), charges)


# What the budget asks of the matched devices

@dataclass(frozen=True)
class Mirror:
    """Two sides of one unit at one current density; share scales its ratio error in the group.

    A vds of None marks diode-connected sides.
    """

    first: str
    second: str
    kind: str
    ratio: float
    currents: dict[float, float]
    full: float
    vds: float | None
    share: float = 1.0
    # A diode's drain sits at its gate, so only its gate voltage is bounded.
    most_vgs: float | None = None


@dataclass(frozen=True)
class Shape:
    """A matched side at the largest current density that keeps it saturated at one length."""

    name: str
    kind: str
    l: float
    density: float
    width: float
    gm_id: float

    @property
    def area(self) -> float:
        return self.width * self.l


@dataclass(frozen=True)
class Ask:
    group: str
    target: dict[float, float]
    sigma: dict[float, float]
    shapes: list[Shape]

    @property
    def met(self) -> bool:
        return all(self.sigma[point] <= self.target[point] * (1 + 1e-9) for point in self.target)

    @property
    def area(self) -> float:
        return math.fsum(shape.area for shape in self.shapes)

    @property
    def shortfall(self) -> float:
        """The worst reached sigma over its target, at most 1 when the group is met."""
        return max(self.sigma[point] / self.target[point] for point in self.target)

@dataclass(frozen=True)
class OpampAsk:
    offset_target: float
    sensitivity: dict[float, float]
    pair_area: dict[str, float]
    load_area: dict[str, float]

    @property
    def area(self) -> float:
        return 2 * math.fsum(self.pair_area.values()) + 2 * math.fsum(self.load_area.values())


def targets(limit_pct: float, weight_of, group: str, split: dict = SPLIT) -> dict[float, float]:
    """The ratio sigma that a group may have at each judged point where it weighs anything."""
    found = {}
    for point, shares in split.items():
        weight = weight_of(point)[group]
        if weight > 0:
            if group not in shares:
                raise BudgetError(f"the split gives {group} no share at {point * 1e6:g} uA")
            found[point] = math.sqrt(shares[group]) * limit_pct / 100 / weight
    return found


def density_limit(stage: Stage, mirror: Mirror, l_um: float, vx: float) -> float:
    """The largest current per um of width that keeps the mirror's devices in range.

    A device with a held drain keeps 2 / (gm/ID) within its drain voltage; a diode keeps its
    gate voltage below its bound.
    """

    def fits(density: float) -> bool:
        try:
            found = mirror_point(stage, mirror, l_um, density, 1.0)
        except BudgetError:
            return False
        if mirror.vds is None:
            return found.vgs <= mirror.most_vgs
        return 2 / found.gm_id <= mirror.vds - SATURATION_MARGIN_V and found.vgs <= stage.vdd - vx

    # The search starts at 10 nA/um, above the densities where the long pMOS stacks' tables
    # stop rising with VGS.
    low, high = 1e-8, 1e-4
    if not fits(low):
        raise BudgetError(f"no {mirror.kind} of L = {l_um:g} um for {mirror.first} stays in range")
    if fits(high):
        return high
    while high / low > 1 + DENSITY_TOLERANCE:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if fits(middle) else (low, middle)
    return low


def mirror_point(stage: Stage, mirror: Mirror, l_um: float, current: float, width: float) -> gmid.Point:
    if mirror.vds is not None:
        return stage.tables.point(mirror.kind, l_um, current, width, mirror.vds)
    return stage.tables.diode(Side(mirror.first, mirror.kind, width, l_um, 1), current)


def mirror_shapes(stage: Stage, mirror: Mirror, l_um: float, vx: float) -> tuple[Shape, Shape]:
    density = density_limit(stage, mirror, l_um, vx)
    width = mirror.full / density
    small = min(mirror.currents.values())
    gm_id = mirror_point(stage, mirror, l_um, small, width).gm_id
    return (Shape(mirror.first, mirror.kind, l_um, density, width, gm_id),
            Shape(mirror.second, mirror.kind, l_um, density, width * mirror.ratio, gm_id))


def mirror_sigma(stage: Stage, mirror: Mirror, shapes: tuple[Shape, Shape], point: float) -> float:
    current = mirror.currents[point]
    sigmas = []
    for shape, scale in zip(shapes, (1.0, mirror.ratio)):
        found = mirror_point(stage, mirror, shape.l, current * scale, shape.width)
        sigmas.append(equations.device_current_sigma(stage.mismatch[mirror.kind], found.gm_id,
                                                     shape.width * 1e-6, shape.l * 1e-6))
    return mirror.share * equations.mirror_ratio_sigma(sigmas[0], 1, sigmas[1], 1)


def group_mirrors(stage: Stage) -> dict[str, list[Mirror]]:
    """The mirrors of each matched group, with the first side's current at each judged point."""
    vx = stage.bias(FULL_SCALE_A / 2).vx
    high = IREF_HIGH_A / stage.iref
    currents = stage.bias(FULL_SCALE_A / 2).currents
    n_vds, p_vds = stage.matched_vds("nmos", vx), stage.matched_vds("pmos", vx)
    held = {point: point + stage.ika for point in SPLIT}
    full_held = (stage.iref + stage.ika) * high
    fixed = lambda current: {point: current for point in SPLIT}
    return {
        "doubling": [
            Mirror("MNIN", "MNTA", "nmos", stage.a, held, full_held, n_vds),
            Mirror("MPTA", "MPOU", "pmos", 2 / stage.a,
                   {point: stage.a * value for point, value in held.items()}, stage.a * full_held,
                   p_vds)],
        "iref_copy": [Mirror("MNRF", "MNSB", "nmos", 1.0, fixed(stage.iref), IREF_HIGH_A, n_vds)],
        "keepalive": [
            Mirror("MNPB", "MNKO", "nmos", 2 * stage.ika / currents["MNPB"], fixed(currents["MNPB"]),
                   currents["MNPB"] * high, n_vds),
            Mirror("MPPB", "MPXS", "pmos", currents["MPXS"] / currents["MPPB"],
                   fixed(currents["MPPB"]), currents["MPPB"] * high, BIAS_VDS_V),
            # The twins and MPXS share VDD - VX, so each twin may take half of it.
            Mirror("MPX", "MPKA", "pmos", 1.0, fixed(currents["MPX"]), currents["MPX"] * high,
                   None, share=0.5, most_vgs=(stage.vdd - vx) / 2)],
    }


def ask_group(stage: Stage, group: str, mirrors: list[Mirror], target: dict[float, float],
              lengths=CANDIDATE_LENGTHS_UM) -> Ask:
    """The least gate area whose mirrors meet the group's target at every judged point.

    Each mirror runs at the largest density that keeps it saturated at full scale, so its area
    follows from its length alone. With no length that meets the target, the lengths that come
    nearest are asked.
    """
    vx = stage.bias(FULL_SCALE_A / 2).vx
    options: dict[str, dict[float, tuple[Shape, Shape]]] = {}
    for mirror in mirrors:
        options[mirror.first] = {}
        for l_um in lengths:
            try:
                options[mirror.first][l_um] = mirror_shapes(stage, mirror, l_um, vx)
            except BudgetError:
                continue
        if not options[mirror.first]:
            raise BudgetError(f"no length of {', '.join(f'{l:g}' for l in lengths)} um keeps "
                              f"{mirror.first} in range")
    asked = []
    for combination in itertools.product(*(options[mirror.first] for mirror in mirrors)):
        shapes = [options[mirror.first][l_um] for mirror, l_um in zip(mirrors, combination)]
        sigma = {point: quadrature(mirror_sigma(stage, mirror, pair, point)
                                   for mirror, pair in zip(mirrors, shapes))
                 for point in target}
        asked.append(Ask(group, target, sigma, [shape for pair in shapes for shape in pair]))
    met = [ask for ask in asked if ask.met]
    if met:
        return min(met, key=lambda ask: ask.area)
    return min(asked, key=lambda ask: max(ask.sigma[point] / ask.target[point] for point in target))


def ask_opamps(stage: Stage, doubling: Ask, target: dict[float, float]) -> OpampAsk:
    """The A1 and A2 offset that the op-amps' share allows with the asked matched devices.

    Both op-amps get the same offset. Its pair and load each take half of the offset variance at
    the hand sizing's pair gm/ID.
    """
    by_name = {shape.name: shape for shape in doubling.shapes}
    vx = stage.bias(FULL_SCALE_A / 2).vx
    sensitivity = {}
    for point in target:
        held = point + stage.ika
        values = {}
        for name, current in (("MNIN", held), ("MNTA", stage.a * held), ("MPTA", stage.a * held)):
            shape = by_name[name]
            found = stage.tables.point(shape.kind, shape.l, current, shape.width,
                                       stage.matched_vds(shape.kind, vx))
            values[name] = found.gds / current
        sensitivity[point] = math.hypot(values["MNIN"], values["MNTA"] + values["MPTA"])
    offset = min(target[point] / sensitivity[point] for point in target)

    pair_area, load_area = {}, {}
    bias = stage.bias(FULL_SCALE_A / 2)
    for name, pair_kind in (("A1", "pmos"), ("A2", "nmos")):
        load_kind = "nmos" if pair_kind == "pmos" else "pmos"
        pair_prefix, load_prefix = ("MP", "MN") if pair_kind == "pmos" else ("MN", "MP")
        half = bias.currents[f"{pair_prefix}{name}T"] / 2
        pair = stage.tables.side_point(stage.side(f"{pair_prefix}{name}P"), half, BIAS_VDS_V)
        load_side = stage.side(f"{load_prefix}{name}L")
        load = stage.tables.diode(load_side, half)
        allowed = (offset * pair.gm_id) ** 2 / 2
        for kind, found, out in ((pair_kind, pair, pair_area), (load_kind, load, load_area)):
            per_square_um = equations.device_current_sigma(stage.mismatch[kind], found.gm_id,
                                                           1e-6, 1e-6)
            # Two devices of A um2 give a ratio variance of 2 sigma^2 / A.
            out[name] = 2 * per_square_um ** 2 / allowed
    return OpampAsk(offset, sensitivity, pair_area, load_area)


@dataclass(frozen=True)
class Asks:
    groups: dict[str, Ask]
    opamps: OpampAsk
    rest_area: float
    limits: Limits

    @property
    def matched_area(self) -> float:
        return math.fsum(ask.area for ask in self.groups.values())

    @property
    def area(self) -> float:
        return self.matched_area + self.opamps.area + self.rest_area


MATCHED_NAMES = ("MNIN", "MNTA", "MPTA", "MPOU", "MNRF", "MNSB", "MNPB", "MNKO", "MPPB", "MPXS",
                 "MPX", "MPKA")
OPAMP_MATCHED = ("MPA1P", "MPA1M", "MNA1L", "MNA1O", "MNA2P", "MNA2M", "MPA2L", "MPA2O")


def rest_area(stage: Stage) -> float:
    """Gate and MIM plate area of every device of the sizing that the asks leave as it is."""
    replaced = set(MATCHED_NAMES) | set(OPAMP_MATCHED)
    return math.fsum(device.w * device.l for device in stage.circuit.devices
                     if base_name(device) not in replaced)


def asks(stage: Stage, limits: Limits, split: dict = SPLIT,
         lengths=CANDIDATE_LENGTHS_UM) -> Asks:
    """The asks of every group from the candidate lengths, or from lengths by group."""
    weight_of = lambda point: weights(point, stage.iref, stage.ika)
    mirrors = group_mirrors(stage)
    groups = {group: ask_group(stage, group, mirrors[group],
                               targets(limits.sigma_pct, weight_of, group, split),
                               lengths[group] if isinstance(lengths, dict) else lengths)
              for group in mirrors}
    opamps = ask_opamps(stage, groups["doubling"], targets(limits.sigma_pct, weight_of, "opamps", split))
    return Asks(groups, opamps, rest_area(stage), limits)


# DC supply

def supply_points(iref: float) -> list[float]:
    """The residue bench's inputs for the supply figure, k = 0 to 16 and the near points."""
    return sorted([iref * k / 16 for k in range(17)] + [iref / 2 - NEAR_A, iref / 2 + NEAR_A])


def worst_supply(currents: dict[float, float]) -> tuple[float, float]:
    """The input of the largest VDD current and that current; the first listed of a tie."""
    if not currents:
        raise BudgetError("no supply points")
    iin = max(currents, key=lambda point: currents[point])
    return iin, currents[iin]


# Cross-checks

@dataclass(frozen=True)
class MonteCarloMirror:
    """A lone 1:2 mirror of the architecture's Matching table, run as a 40-sample Monte Carlo."""

    kind: str
    w: float
    l: float
    input_units: int
    three_sigma_pct: float


MATCHING_RUNS = (MonteCarloMirror("nmos", 1, 10, 4, 9.9), MonteCarloMirror("nmos", 2, 100, 2, 1.65),
                 MonteCarloMirror("nmos", 1, 200, 4, 0.95), MonteCarloMirror("pmos", 1, 10, 4, 4.5),
                 MonteCarloMirror("pmos", 4, 100, 4, 0.50), MonteCarloMirror("pmos", 8, 100, 4, 0.45),
                 MonteCarloMirror("pmos", 8, 200, 4, 0.29))
# The Matching table holds both drains at one voltage without giving it, so they are read at the
# stage's VX at tt.
MATCHING_DRAIN_V = 0.95
# The figure is 100 |2 - IOUT/IIN| for a 1:2 mirror, so 200 times the ratio error.
MIRROR_FIGURE = 200


def lone_mirror(tables: Tables, mismatch: dict[str, equations.Mismatch], run: MonteCarloMirror,
                vdd: float, current: float = SMALL_A) -> float:
    """Predicted 3-sigma figure in per cent of a lone 1:2 mirror at an input current."""
    vds = MATCHING_DRAIN_V if run.kind == "nmos" else vdd - MATCHING_DRAIN_V
    unit = Side("unit", run.kind, run.w, run.l, run.input_units)
    found = tables.side_point(unit, current, vds)
    sigma = equations.device_current_sigma(mismatch[run.kind], found.gm_id, run.w * 1e-6,
                                           run.l * 1e-6)
    ratio = equations.mirror_ratio_sigma(sigma, run.input_units, sigma, 2 * run.input_units)
    return SIGMAS * MIRROR_FIGURE * ratio


def first_sizing_doubling(stage: Stage, current: float = SMALL_A) -> float:
    """Gain-error sigma in per cent of the sizing notes' first doubling path, a = 1/2, no keep-alive.

    Eight input units against four, and two turnaround units against eight output units, each
    of the hand sizing's unit, at the notes' point.
    """
    vx = stage.bias(current).vx
    n_unit, p_unit = stage.side("MNIN"), stage.side("MPTA")
    n_vds, p_vds = stage.matched_vds("nmos", vx), stage.matched_vds("pmos", vx)
    sigma = {}
    for name, unit, per_unit, vds in (("n", n_unit, current / 8, n_vds), ("p", p_unit, current / 4, p_vds)):
        found = stage.tables.point(unit.kind, unit.l, per_unit, unit.w, vds)
        sigma[name] = equations.device_current_sigma(stage.mismatch[unit.kind], found.gm_id,
                                                     unit.w * 1e-6, unit.l * 1e-6)
    ratio = math.hypot(equations.mirror_ratio_sigma(sigma["n"], 8, sigma["n"], 4),
                       equations.mirror_ratio_sigma(sigma["p"], 2, sigma["p"], 8))
    return MIRROR_FIGURE * ratio


# Analysis of one sizing

@dataclass(frozen=True)
class Analysis:
    corner: str
    stage: Stage
    budget: Budget
    asks: Asks
    supply: dict[float, dict[str, float]]
    supply_worst: dict[float, tuple[float, float]]
    converting: Converting


def analyse(sizing: dict, limits: Limits, corner: str = "tt", folder: Path | None = None,
            source=gmid) -> Analysis:
    stage = stage_at(sizing, corner, IREF_A, folder, source)
    cmim = read_cmim(corner_of(corner).cap)
    supply, worst = {}, {}
    for iref in (IREF_A, IREF_HIGH_A):
        at = stage if iref == IREF_A else stage_at(sizing, corner, iref, folder, source)
        supply[iref] = at.supply_branches(iref)
        worst[iref] = worst_supply({iin: at.supply(iin) for iin in supply_points(iref)})
    return Analysis(corner, stage, budget(stage, limits, corner), asks(stage, limits), supply, worst,
                    converting(stage, cmim))


@dataclass(frozen=True)
class CrossCheck:
    mirrors: list[tuple[MonteCarloMirror, float]]
    first_sizing_pct: float
    stage_pct: dict[str, float]
    larger_twins_pct: float


def larger_twins(sizing: dict) -> dict:
    """The sizing with MPX and MPKA four times larger at the same W/L."""
    found = {**sizing, "comparator": dict(sizing["comparator"])}
    twin = sizing["comparator"]["inverter_p"]
    found["comparator"]["inverter_p"] = {**twin, "w": 2 * twin["w"], "l": 2 * twin["l"]}
    return found


# The sizing notes' figure for the first doubling path, and the stage's measured Monte Carlo
# sigmas: 11.17 % on the schematic at tt with the keep-alive, and 43.5 % at 3 sigma after
# extraction at ff_cold (architecture, Matching).
NOTES_FIRST_DOUBLING_PCT = 4.6
MEASURED_STAGE_PCT = {"tt": 11.17, "ff_cold": 43.5 / SIGMAS}
# The sizing notes' twins of two by two 1 x 2 um devices, four times the area at the same W/L,
# measured 10.43 % at tt on the schematic.
MEASURED_LARGER_TWINS_PCT = 10.43


# After extraction 91 of 200 samples, 40 at each corner, decided one of the near points wrongly
# (architecture, Matching). The near points put 2 IIN - IREF at +/-62.5 nA.
MEASURED_NEAR_ERRORS = (91, 200)
NEAR_OFFSET_A = 2 * NEAR_A


def near_decision_errors(offset_sigma: float) -> float:
    """The share of samples whose offset exceeds the near points' 62.5 nA either way."""
    if not offset_sigma > 0:
        raise BudgetError(f"no share of wrong decisions at an offset sigma of {offset_sigma}")
    return math.erfc(NEAR_OFFSET_A / (offset_sigma * math.sqrt(2)))


def cross_check(sizing: dict, folder: Path | None = None, source=gmid) -> CrossCheck:
    stages = {corner: stage_at(sizing, corner, IREF_A, folder, source) for corner in MEASURED_STAGE_PCT}
    typical = stages["tt"]
    mirrors = [(run, lone_mirror(typical.tables, typical.mismatch, run, typical.vdd))
               for run in MATCHING_RUNS]
    twins = stage_at(larger_twins(sizing), "tt", IREF_A, folder, source)
    return CrossCheck(mirrors, first_sizing_doubling(typical),
                      {corner: stage.point(SMALL_A).total_pct for corner, stage in stages.items()},
                      twins.point(SMALL_A).total_pct)


# Record

def _ua(value: float) -> str:
    return f"{value * 1e6:.2f}"


def _area(value: float) -> str:
    return f"{value:,.0f}"


def budget_table(analysis: Analysis) -> list[str]:
    lines = ["| IIN (uA) | D | " + " | ".join(f"{GROUP_TITLES[group]} (%)" for group in GROUPS)
             + " | total (%) |", "|---|---|" + "---|" * (len(GROUPS) + 1)]
    for point in analysis.budget.points:
        cells = [f"{point.term(group).pct:.3f}" for group in GROUPS]
        lines.append(f"| {point.iin * 1e6:.4g} | {int(point.decision)} | " + " | ".join(cells)
                     + f" | {point.total_pct:.3f} |")
    return lines


def weight_table(analysis: Analysis) -> list[str]:
    lines = ["| IIN (uA) | " + " | ".join(GROUP_TITLES[group] for group in GROUPS) + " |",
             "|---|" + "---|" * len(GROUPS)]
    for point in (SMALL_A, ABOVE_A):
        found = judged(analysis.budget.points, point)
        lines.append(f"| {point * 1e6:.5g} | " + " | ".join(
            f"{found.term(group).weight:.3f} x {100 * found.term(group).ratio_sigma:.4f} %"
            for group in GROUPS) + " |")
    return lines


def sensitivity_lines(analysis: Analysis) -> list[str]:
    """gds/ID of the matched devices whose drains the op-amps hold, in % a millivolt."""
    stage = analysis.stage
    lines = ["| device | at 0.25 uA (%/mV) | at 4 uA (%/mV) |", "|---|---|---|"]
    for name in ("MNIN", "MNTA", "MPTA"):
        cells = []
        for iin in (SMALL_A, FULL_SCALE_A):
            vx = stage.bias(iin).vx
            cells.append(f"{stage.drain_sensitivity(name, stage.point_current(name, iin), vx) * 0.1:.4f}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def comparator_lines(analysis: Analysis) -> list[str]:
    found = analysis.budget
    titles = {"leg": "copy of 2c IIN (MNIN:MNTA, MPTA:MPCM)",
              "keepalive": "keep-alive injection against MNKC",
              "reference": "copy of c IREF (MNRF:MNCR)",
              "trip": "trip point against VX, on the comparator drains"}
    lines = ["| term | sigma (nA) |", "|---|---|"]
    lines += [f"| {titles[name]} | {value * 1e9:.2f} |" for name, value in found.comparator.items()]
    lines.append(f"| sum | {found.comparator_sigma * 1e9:.2f} |")
    return lines


def ask_lines(result: Asks) -> list[str]:
    lines = ["| group | " + " | ".join(f"share at {point * 1e6:.5g} uA" for point in SPLIT) + " |",
             "|---|" + "---|" * len(SPLIT)]
    for group in GROUPS:
        lines.append(f"| {GROUP_TITLES[group]} | " + " | ".join(
            f"{SPLIT[point].get(group, 0):.2f}" for point in SPLIT) + " |")
    lines += ["", "| group | side | kind | L (um) | W (um) | gate area (um2) | gm/ID at 0.25 uA (/V) |",
              "|---|---|---|---|---|---|---|"]
    for group, ask in result.groups.items():
        for shape in ask.shapes:
            lines.append(f"| {GROUP_TITLES[group]} | {shape.name} | {shape.kind} | {shape.l:g} | "
                         f"{shape.width:.1f} | {_area(shape.area)} | {shape.gm_id:.2f} |")
    lines += ["", "| group | ratio sigma asked (%) | ratio sigma reached (%) | gate area (um2) |",
              "|---|---|---|---|"]
    for group, ask in result.groups.items():
        asked = " / ".join(f"{100 * ask.target[point]:.4f}" for point in ask.target)
        reached = " / ".join(f"{100 * ask.sigma[point]:.4f}" for point in ask.target)
        lines.append(f"| {GROUP_TITLES[group]} | {asked} | {reached} | {_area(ask.area)} |")
    return lines


def supply_lines(analysis: Analysis) -> list[str]:
    lines = ["| branch | IREF = 4 uA (uA) | IREF = 4.4 uA (uA) |", "|---|---|---|"]
    low, high = analysis.supply[IREF_A], analysis.supply[IREF_HIGH_A]
    for name in low:
        lines.append(f"| {name} | {_ua(low[name])} | {_ua(high[name])} |")
    lines.append(f"| sum at IIN = IREF | {_ua(math.fsum(low.values()))} | "
                 f"{_ua(math.fsum(high.values()))} |")
    worst = analysis.supply_worst
    lines.append(f"| worst over the bench points | {_ua(worst[IREF_A][1])} at {_ua(worst[IREF_A][0])} uA | "
                 f"{_ua(worst[IREF_HIGH_A][1])} at {_ua(worst[IREF_HIGH_A][0])} uA |")
    return lines


def converting_lines(found: dict[str, Converting]) -> list[str]:
    names = list(found)
    lines = ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]

    def row(title: str, values) -> None:
        lines.append(f"| {title} | " + " | ".join(values) + " |")

    row("DC at IIN = 0 (uA)", [_ua(item.dc_low) for item in found.values()])
    row("DC at IIN = 4 uA (uA)", [_ua(item.dc_high) for item in found.values()])
    for line in LINES:
        row(f"{line} swing (V)", [f"{item.charges[line]['swing']:.3f}" for item in found.values()])
        row(f"{line} charge a period (pC)", [f"{item.line_charge(line) * 1e12:.3f}"
                                            for item in found.values()])
    row("gate charge current, C dV f (uA)", [_ua(item.gate) for item in found.values()])
    row("average while converting (uA)", [_ua(item.average) for item in found.values()])
    row("DC at 4 uA plus C dV f (uA)", [_ua(item.dc_high + item.gate) for item in found.values()])
    return lines


def cross_check_lines(check: CrossCheck, analysis: Analysis) -> list[str]:
    lines = ["| mirror | unit (um) | input units | Monte Carlo 3 sigma (%) | budget (%) | "
             "budget over Monte Carlo |", "|---|---|---|---|---|---|"]
    for run, predicted in check.mirrors:
        lines.append(f"| {run.kind} | {run.w:g} x {run.l:g} | {run.input_units} | "
                     f"{run.three_sigma_pct:g} | {predicted:.2f} | {predicted / run.three_sigma_pct:.2f} |")
    lines += ["", "| case | measured or noted sigma (%) | budget sigma (%) | budget over measured |",
              "|---|---|---|---|",
              f"| first doubling path of the sizing notes, 0.25 uA | {NOTES_FIRST_DOUBLING_PCT:g} | "
              f"{check.first_sizing_pct:.2f} | {check.first_sizing_pct / NOTES_FIRST_DOUBLING_PCT:.2f} |"]
    share = near_decision_errors(analysis.budget.comparator_sigma)
    lines += [f"| comparator, share of samples deciding a near point wrongly | "
              f"{MEASURED_NEAR_ERRORS[0]} of {MEASURED_NEAR_ERRORS[1]} "
              f"({MEASURED_NEAR_ERRORS[0] / MEASURED_NEAR_ERRORS[1]:.3f}) | {share:.3f} | "
              f"{share / (MEASURED_NEAR_ERRORS[0] / MEASURED_NEAR_ERRORS[1]):.2f} |"]
    titles = {"tt": "stage on the schematic at tt, with keep-alive",
              "ff_cold": "stage after extraction at ff_cold (43.5 % at 3 sigma)"}
    for corner, measured in MEASURED_STAGE_PCT.items():
        lines.append(f"| {titles[corner]} | {measured:.2f} | {check.stage_pct[corner]:.2f} | "
                     f"{check.stage_pct[corner] / measured:.2f} |")
    lines.append(f"| stage at tt with twins MPX and MPKA four times larger | "
                 f"{MEASURED_LARGER_TWINS_PCT:.2f} | {check.larger_twins_pct:.2f} | "
                 f"{check.larger_twins_pct / MEASURED_LARGER_TWINS_PCT:.2f} |")
    return lines


def judged_sentence(found: Budget) -> str:
    small, above = found.small, found.above
    verdict = "meets" if found.met else "misses"
    return (f"The sum is {small.total_pct:.3f} % at 0.25 uA, where the "
            f"{GROUP_TITLES[largest_term(small).group]} weighs most, and {above.total_pct:.3f} % just "
            f"above the threshold, where the {GROUP_TITLES[largest_term(above).group]} does, against "
            f"{found.limits.sigma_pct:.3f} %, "
            f"so the sizing {verdict} the budget. The worst listed point is "
            f"{worst_point(found.points).iin * 1e6:.4g} uA.")


def record(hand: Analysis, seed: Analysis, check: CrossCheck, command: str, commit: str,
           sizing_path: str, seed_path: str) -> str:
    limits = hand.budget.limits
    comparator = hand.budget
    lines = [f"Generated by `{command}` at commit {commit}.", "",
             f"Hand sizing {sizing_path} at {hand.corner}, with gm/ID, gds and cgg from the gm/ID "
             "tables and the kit's mismatch coefficients.", "",
             "## Error budget of the hand sizing", "",
             "Each term is one group's ratio sigma times its weight, the group's current at IOUT over "
             "IIN, as a one-sigma share of the gain-error figure. The terms add in quadrature against "
             f"{limits.sigma_pct:.3f} %, the mc_gain_error row's 0.8 % over three.", "",
             *budget_table(hand), "", judged_sentence(hand.budget), "",
             "Weights and ratio sigmas at the judged points:", "", *weight_table(hand), "",
             "The op-amp term turns A1's and A2's input offset, "
             f"{hand.stage.opamp_offset('A1') * 1e3:.2f} mV and {hand.stage.opamp_offset('A2') * 1e3:.2f} mV "
             "sigma, into a drain difference of the matched devices, weighed by their gds/ID at VX. "
             "The design review's triode case moves a device by 0.062 % a millivolt.", "",
             *sensitivity_lines(hand), "",
             "## Comparator offset", "",
             "The offset at the threshold, referred to 2 IIN - IREF, is held against the 15.6 nA that "
             "the decision row resolves and is not part of the gain sum.", "",
             *comparator_lines(hand), "",
             f"Three sigma is {SIGMAS * comparator.comparator_sigma * 1e9:.1f} nA against "
             f"{RESOLUTION_A * 1e9:.1f} nA, so the comparator "
             f"{'meets' if comparator.comparator_met else 'misses'} it.", "",
             "## What the budget asks", "",
             "The split gives each group a share of the variance at the two judged points. Every "
             "matched side runs at the largest current density that keeps 2 / (gm/ID) within its "
             f"drain voltage less {SATURATION_MARGIN_V:g} V at IIN = IREF = 4.4 uA, and its length "
             "sets its area. Lengths above 200 um are read from the tables' 200 um stack by their "
             "W/L.", "", *ask_lines(hand.asks), "",
             f"The op-amps may then have {hand.asks.opamps.offset_target * 1e3:.2f} mV of input "
             "offset sigma each.", "",
             "| gate area | um2 |", "|---|---|",
             f"| matched groups | {_area(hand.asks.matched_area)} |",
             f"| op-amp pairs and loads for the offset | {_area(hand.asks.opamps.area)} |",
             f"| every other device and the MIM plates of the hand sizing | "
             f"{_area(hand.asks.rest_area)} |",
             f"| total | {_area(hand.asks.area)} |", "",
             f"The total is {hand.asks.area / limits.area_um2:.2f} times the "
             f"{_area(limits.area_um2)} um2 area row.", "",
             "## Supply", "",
             "DC current into VDD at IIN = IREF by branch, each branch an IREF copy or the signal "
             "it carries:", "", *supply_lines(hand), "",
             "While converting, IIN alternates between 0 and 4 uA every 4 us. The average is the mean "
             "of the two DC states plus C dV f for the gate lines that A1 and A2 swing, with C the "
             "cgg of every device on the line and its Miller capacitor, dV the line's swing and f "
             f"one period of {CONVERT_PERIOD_S * 1e6:g} us. The seed column is {seed_path}, "
             "the sizing whose matched arrays the seed command sizes to the budget.", "",
             *converting_lines({"hand sizing": hand.converting, "seed": seed.converting}), "",
             "G1 takes its charge from VDD through A1's tail while it rises on the step from 0 to "
             "4 uA. G2 falls on that step, and the VDD pin refills the gate-source and gate-well "
             "capacitance of its pMOS devices while A2's pair pulls the line down to VSS. On the "
             "step back A2's load lifts G2 from VDD and that charge returns into VDD through the "
             "same capacitance, so each line draws C dV once a period.", "",
             f"The supply rows allow {limits.supply_a * 1e6:g} uA. The seed's gate charge alone "
             f"draws {seed.converting.gate * 1e6:.1f} uA, against {hand.converting.gate * 1e6:.2f} uA "
             "for the hand sizing.", "",
             "## Cross-checks", "",
             "The lone 1:2 mirrors of the architecture's Matching table, 40-sample Monte Carlo runs "
             "at tt, against the Pelgrom estimate at 0.25 uA with both drains at 0.95 V:", "",
             *cross_check_lines(check, hand), "",
             "The stage rows compare the budget's sum at 0.25 uA with the measured gain-error sigma "
             "at that corner. The comparator row compares the share that the offset sigma at tt "
             "puts beyond 62.5 nA with the extracted samples of all five corners.", ""]
    return "\n".join(lines)
