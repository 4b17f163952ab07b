"""The trade between matching, speed, area and supply over the length of the matched units."""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from bomcellsizer import budget, equations, evaluate, gatestep, gmid, seed, spice
from bomcellsizer.budget import ABOVE_A, FULL_SCALE_A, IREF_A, IREF_HIGH_A, SIGMAS, SMALL_A

SWEEP_LENGTHS_UM = (10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 80.0, 100.0, 150.0, 200.0, 300.0, 400.0,
                    600.0, 800.0, 1000.0)
CORNERS = ("ss_hot", "tt")
# The seed's rules are applied at ss_hot, where the gate lines have the least headroom. The
# seed's own sizing, derived at tt, puts the pMOS gate lines out of the tables at ss_hot.
SEED_CORNER = "ss_hot"
RUNS = Path("build/runs_trade")
GATESTEP_RECORD = evaluate.ROOT / "runs" / "adc_stage_gatestep.md"
CORNER_LIB = "cornerMOShv.lib"

ROWS = ("mc_gain_error", "comparator", "area", "supply", "decision", "settling")
# A1 drives the input array's gate line G1, A2 the turnaround array's G2.
OPAMPS = {"A1": ("G1", "MNIN"), "A2": ("G2", "MPTA")}


class TradeError(ValueError):
    """A sweep, bound or record input from which the trade cannot be made."""


# Topology variants

@dataclass(frozen=True)
class Variant:
    name: str
    title: str
    # the keep-alive chain's term counts in the gain sum and the comparator offset
    chain: bool
    # the matched path carries the keep-alive
    carries_keepalive: bool


VARIANTS = (
    Variant("as built", "a = 1/4, c = 1/8 and a keep-alive of IREF/16 through the matched path",
            True, True),
    Variant("(b)", "a keep-alive that its own removal does not have to match", False, True),
    Variant("(c)", "no keep-alive in the matched path, with loop compensation that tracks gm",
            False, False),
)


def variant_stage(sizing: dict, tables: budget.Tables, vdd: float, variant: Variant,
                  mismatch: dict[str, equations.Mismatch], iref: float = IREF_A) -> budget.Stage:
    model = None if variant.carries_keepalive else 0.0
    return budget.Stage(sizing, tables, vdd, iref, mismatch, keepalive_model=model)


def variant_point(stage: budget.Stage, variant: Variant, iin: float) -> budget.PointBudget:
    found = stage.point(iin)
    if variant.chain:
        return found
    terms = tuple(budget.Term(term.group, term.weight, 0.0) if term.group == "keepalive" else term
                  for term in found.terms)
    return budget.PointBudget(found.iin, found.iref, terms)


def variant_comparator(stage: budget.Stage, variant: Variant) -> float:
    """The comparator's one-sigma offset in A."""
    terms = stage.comparator_offset()
    if not variant.chain:
        terms = {**terms, "keepalive": 0.0}
    return budget.quadrature(terms.values())


def chain_names(stage: budget.Stage) -> set[str]:
    return {name for mirror in budget.group_mirrors(stage)["keepalive"]
            for name in (mirror.first, mirror.second)}


# Sizing at one length

def group_lengths(stage: budget.Stage, length: float,
                  candidates=tuple(sorted({*budget.CANDIDATE_LENGTHS_UM, *SWEEP_LENGTHS_UM}))
                  ) -> dict[str, tuple[float]]:
    """The length of each matched group: the swept one, or the longest shorter candidate that
    keeps every mirror of the group in range."""
    vx = stage.bias(FULL_SCALE_A / 2).vx
    found = {}
    for group, mirrors in budget.group_mirrors(stage).items():
        tried = sorted({length, *(value for value in candidates if value < length)}, reverse=True)
        for value in tried:
            try:
                for mirror in mirrors:
                    budget.mirror_shapes(stage, mirror, value, vx)
            except budget.BudgetError:
                continue
            found[group] = (value,)
            break
        else:
            raise TradeError(f"no length up to {length:g} um keeps the {budget.GROUP_TITLES[group]} "
                             "in range")
    return found


@dataclass(frozen=True)
class Sizing:
    length: float
    sizing: dict
    lengths: dict[str, tuple[float]]


@dataclass(frozen=True)
class Unsized:
    length: float
    reason: str


def sizing_at(length: float, limits: budget.Limits, folder: Path | None = None,
              source=gmid) -> Sizing:
    """The seed's sizing with every matched group at one length, in one round."""
    corner = budget.corner_of(SEED_CORNER)
    tables = budget.Tables(corner.process, corner.temp, folder, source)
    try:
        provisional = budget.Stage(seed.provisional(seed.topology(limits)), tables, corner.vdd)
        lengths = group_lengths(provisional, length)
        found = seed.derive(limits, folder, source, rounds=1, lengths=lengths,
                            corner_name=SEED_CORNER)
    except seed.SeedError as error:
        raise TradeError(str(error)) from None
    return Sizing(length, found.sizing, lengths)


# Oxide

def oxide_capacitance(process: str, kind: str, kit: str = spice.KIT) -> float:
    """Cox in F/m2 of a device kind at a MOS corner, from the kit's oxide factor."""
    try:
        path = spice.models_dir(kit) / CORNER_LIB
    except spice.SpiceError as error:
        raise TradeError(str(error)) from None
    try:
        text = path.read_text()
    except OSError as error:
        raise TradeError(f"{path}: cannot read ({error.strerror})") from None
    section = re.search(rf"^\.LIB\s+mos_{re.escape(process)}\s*$(.*?)^\.ENDL", text,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    factor = section and re.search(rf"^\s*\.param\s+sg13g2_hv_{kind}_toxo\s*=\s*(\S+)\s*$",
                                   section.group(1), re.IGNORECASE | re.MULTILINE)
    if not factor:
        raise TradeError(f"{path}: no sg13g2_hv_{kind}_toxo in mos_{process}")
    try:
        value = float(factor.group(1))
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise TradeError(f"{path}: sg13g2_hv_{kind}_toxo = {factor.group(1)} is no positive number")
    return gatestep.EPSILON_OX / (gatestep.TOX_M[kind] * value)


# The bound

def threshold_product(k: float, avt: float, cox: float, current: float, overdrive: float) -> float:
    """t sigma_VT^2 = k Avt^2 Cox Vov / (2 I) of a saturated device in strong inversion, in V2 s."""
    for name, value in (("k", k), ("Avt", avt), ("Cox", cox), ("current", current),
                        ("overdrive", overdrive)):
        if not math.isfinite(value) or value <= 0:
            raise TradeError(f"{name} = {value} is not a positive number")
    return k * avt ** 2 * cox * overdrive / (2 * current)


def current_product(k: float, avt: float, cox: float, current: float, overdrive: float) -> float:
    """t sigma_I^2 = 2 k Avt^2 Cox / (I Vov), the threshold term of the current error."""
    return threshold_product(k, avt, cox, current, overdrive) * (2 / overdrive) ** 2


def side_variance(mismatch: equations.Mismatch, k: float, cox: float, current: float,
                  timed_current: float, timed_overdrive: float, seconds: float) -> float:
    """The least sigma_I^2 of a side read at current whose channel takes seconds at timed_current.

    The side keeps one W/L, so Vov^2 / I is the same at both currents. Its length is the longest
    whose channel delay k L^2 / (mu Vov) at timed_current fits in seconds, which fixes its area
    at 2 seconds timed_current / (k Cox timed_overdrive). The threshold term is then
    2 k Avt^2 Cox / (current timed_overdrive seconds) and the current-factor term
    k Abeta^2 Cox timed_overdrive / (2 timed_current seconds).
    """
    if not seconds > 0:
        raise TradeError(f"a channel time of {seconds} s leaves no device")
    for name, value in (("current", current), ("timed current", timed_current)):
        if not math.isfinite(value) or value <= 0:
            raise TradeError(f"{name} = {value} is not a positive number")
    threshold = current_product(k, mismatch.avt, cox, current, timed_overdrive)
    factor = k * mismatch.abeta ** 2 * cox * timed_overdrive / (2 * timed_current)
    return (threshold + factor) / seconds


@dataclass(frozen=True)
class BoundMirror:
    """One mirror of the doubling path for the bound, its density set by full scale."""

    kind: str
    # the first side's current over the held current IIN + Ika, and the second's over the first's
    share: float
    ratio: float
    overdrive: float
    held_full: float

    def overdrive_at(self, held: float) -> float:
        return self.overdrive * math.sqrt(held / self.held_full)

    def currents(self, held: float) -> tuple[float, float]:
        first = self.share * held
        return first, first * self.ratio


@dataclass(frozen=True)
class TimedStep:
    row: str
    seconds: float
    start: float
    final: float

    @property
    def rise(self) -> bool:
        return self.final > self.start


def timed_steps(rows: tuple[gatestep.Row, ...]) -> list[TimedStep]:
    """Every step of the rows, each with its mirror's share of the row's limit."""
    return [TimedStep(row.name, row.limit_s / gatestep.MIRRORS_IN_PATH, start, final)
            for row in rows for start, final in row.steps]


def mirror_variance(mirror: BoundMirror, mismatch: equations.Mismatch, cox: float, k_of,
                    keepalive: float, steps: list[TimedStep],
                    point: float = SMALL_A) -> tuple[float, TimedStep]:
    """The least ratio variance of a mirror at point whose channel fits every step, and the
    step that binds it; the first listed of a tie.

    A step that ends with no current in the mirror has no channel delay and is left out.
    """
    held = point + keepalive
    worst: tuple[float, TimedStep] | None = None
    for step in steps:
        timed_held = step.final + keepalive
        if not timed_held > 0:
            continue
        timed_overdrive = mirror.overdrive_at(timed_held)
        variance = math.fsum(
            side_variance(mismatch, k_of(mirror.kind, step), cox, current, timed, timed_overdrive,
                          step.seconds)
            for current, timed in zip(mirror.currents(held), mirror.currents(timed_held)))
        if worst is None or variance > worst[0]:
            worst = (variance, step)
    if worst is None:
        raise TradeError(f"no step leaves current in the {mirror.kind} mirror")
    return worst


def largest_overdrive(stage: budget.Stage, mirror: budget.Mirror) -> float:
    """The largest 2 / (gm/ID) at full scale that the budget's density rule allows at a length
    of the tables."""
    vx = stage.bias(FULL_SCALE_A / 2).vx
    longest = stage.tables.longest(mirror.kind)
    found = []
    for l_um in budget.CANDIDATE_LENGTHS_UM:
        if l_um > longest:
            continue
        try:
            density = budget.density_limit(stage, mirror, l_um, vx)
        except budget.BudgetError:
            continue
        found.append(2 / stage.tables.point(mirror.kind, l_um, density, 1.0, mirror.vds).gm_id)
    if not found:
        raise TradeError(f"no length of the tables keeps {mirror.first} in range")
    return max(found)


def bound_mirrors(stage: budget.Stage) -> list[BoundMirror]:
    doubling = budget.group_mirrors(stage)["doubling"]
    held_full = doubling[0].full
    return [BoundMirror(mirror.kind, mirror.full / held_full, mirror.ratio,
                        largest_overdrive(stage, mirror), held_full) for mirror in doubling]


@dataclass(frozen=True)
class Bound:
    variant: Variant
    corner: str
    rows: tuple[str, ...]
    closed_pct: float
    measured_pct: float
    binding: dict[str, TimedStep]
    overdrive: dict[str, float]
    skipped: tuple[TimedStep, ...]


def doubling_bound(mirrors: list[BoundMirror], mismatch: dict[str, equations.Mismatch],
                   cox: dict[str, float], k_of, keepalive: float, steps: list[TimedStep],
                   point: float = SMALL_A) -> tuple[float, dict[str, TimedStep]]:
    """3 sigma in per cent of the doubling path at point, and each mirror's binding step."""
    variance, binding = 0.0, {}
    for mirror in mirrors:
        found, step = mirror_variance(mirror, mismatch[mirror.kind], cox[mirror.kind], k_of,
                                      keepalive, steps, point)
        variance += found
        binding[mirror.kind] = step
    weight = budget.weights(point, IREF_A, keepalive)["doubling"]
    return SIGMAS * 100 * weight * math.sqrt(variance), binding


# Measured products of the gate-step record

@dataclass(frozen=True)
class Product:
    """A stacked unit's settling time times sigma_VT^2, as the gate-step record lists it."""

    kind: str
    w: float
    l: float
    corner: str
    currents: tuple[float, ...]
    rise: float
    fall: float

    @property
    def label(self) -> str:
        return f"{self.kind[0]}MOS {self.w:g} x {self.l:g} um"


PRODUCT_HEADER = "| unit | inputs | corner | unit current at IIN = 0, 2, 4 uA, nA |"
UNIT_LABEL = re.compile(r"^([np])MOS (\S+) x (\S+) um$")


def read_products(path: Path = GATESTEP_RECORD) -> list[Product]:
    """The stacked units of the record's candidate table that settled, with their products."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TradeError(f"{path}: cannot read ({error.strerror})") from None
    starts = [index for index, line in enumerate(lines) if line.startswith(PRODUCT_HEADER)]
    if len(starts) != 1:
        raise TradeError(f"{path}: {len(starts)} candidate tables, not one")
    header = [cell.strip() for cell in lines[starts[0]].strip("|").split("|")]
    wanted = ("unit", "corner", "unit current at IIN = 0, 2, 4 uA, nA", "rise x sigma^2, us mV2",
              "fall x sigma^2, us mV2")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise TradeError(f"{path}: the candidate table has no column {', '.join(missing)}")
    at = {name: header.index(name) for name in wanted}
    products = []
    for number, line in enumerate(lines[starts[0] + 2:], start=starts[0] + 3):
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise TradeError(f"{path}:{number}: {len(cells)} cells, not {len(header)}")
        unit = UNIT_LABEL.match(cells[at["unit"]])
        if not unit:
            raise TradeError(f"{path}:{number}: {cells[at['unit']]!r} is no unit")
        if not cells[at["rise x sigma^2, us mV2"]]:
            continue
        try:
            kind = "nmos" if unit.group(1) == "n" else "pmos"
            w, l = float(unit.group(2)), float(unit.group(3))
            currents = tuple(float(value) * 1e-9 for value in
                             cells[at["unit current at IIN = 0, 2, 4 uA, nA"]].split(","))
            rise = float(cells[at["rise x sigma^2, us mV2"]]) * 1e-12
            fall = float(cells[at["fall x sigma^2, us mV2"]]) * 1e-12
        except ValueError:
            raise TradeError(f"{path}:{number}: a unit, current or product is no number") from None
        if not all(math.isfinite(value) and value > 0 for value in (w, l, rise, fall, *currents)):
            raise TradeError(f"{path}:{number}: a unit, current or product is not positive")
        if len(currents) != 3:
            raise TradeError(f"{path}:{number}: {len(currents)} unit currents, not 3")
        if l > gmid.UNIT_L_UM:
            products.append(Product(kind, w, l, cells[at["corner"]], currents, rise, fall))
    if not products:
        raise TradeError(f"{path}: no stacked unit with a product")
    return products


@dataclass(frozen=True)
class Comparison:
    product: Product
    rise: bool
    current: float
    overdrive: float
    drain: float
    closed: float

    @property
    def measured(self) -> float:
        return self.product.rise if self.rise else self.product.fall

    @property
    def ratio(self) -> float:
        return self.measured / self.closed

    @property
    def saturated(self) -> bool:
        return self.overdrive <= self.drain - budget.SATURATION_MARGIN_V


def compare(product: Product, rise: bool, tables: budget.Tables, avt: float, cox: float,
            drain: float, k: float = equations.CHANNEL_DELAY_K) -> Comparison:
    """The closed form at the step's final state, with Vov = 2 / (gm/ID) from the tables."""
    current = product.currents[-1] if rise else product.currents[0]
    found = tables.point(product.kind, product.l, current, product.w, drain)
    overdrive = 2 / found.gm_id
    return Comparison(product, rise, current, overdrive, drain,
                      threshold_product(k, avt, cox, current, overdrive))


def measured_ratios(comparisons: list[Comparison]) -> dict[tuple[str, str, bool], float]:
    """The geometric mean of measured over closed by corner, kind and direction, saturated only."""
    groups: dict[tuple[str, str, bool], list[float]] = {}
    for item in comparisons:
        if item.saturated:
            groups.setdefault((item.product.corner, item.product.kind, item.rise), []).append(
                item.ratio)
    return {key: math.exp(math.fsum(math.log(value) for value in values) / len(values))
            for key, values in groups.items()}


# The sweep

@dataclass(frozen=True)
class Speed:
    """What one op-amp's array asks on one row; no ask where its channel has no estimate."""

    opamp: str
    row: str
    channel: float | None
    capacitance: float
    swing: float
    ask: gatestep.Ask | None
    reason: str = ""

    @property
    def held(self) -> bool:
        return self.ask is not None and self.ask.reachable


@dataclass(frozen=True)
class Figures:
    length: float
    corner: str
    variant: Variant
    small_pct: float
    above_pct: float
    comparator_a: float
    matched_area: float
    area: float
    dc_supply: float
    converting: float
    speeds: tuple[Speed, ...]

    def speed(self, opamp: str, row: str) -> Speed:
        for item in self.speeds:
            if (item.opamp, item.row) == (opamp, row):
                return item
        raise TradeError(f"no {row} figure of {opamp} at {self.length:g} um")


@dataclass(frozen=True)
class Failed:
    length: float
    corner: str
    variant: Variant
    reason: str


def marks(found: Figures | Failed, limits: budget.Limits) -> dict[str, bool]:
    """Whether each row holds; every row fails where the figures could not be made."""
    if isinstance(found, Failed):
        return {row: False for row in ROWS}

    def speed_held(row: str) -> bool:
        items = [item for item in found.speeds if item.row == row]
        return len(items) == len(OPAMPS) and all(item.held for item in items)

    return {"mc_gain_error": max(found.small_pct, found.above_pct) <= SIGMAS * limits.sigma_pct,
            "comparator": found.comparator_a <= budget.RESOLUTION_A,
            "area": found.area <= limits.area_um2,
            "supply": max(found.dc_supply, found.converting) <= limits.supply_a,
            "decision": speed_held("decision"), "settling": speed_held("settling")}


def unit_of(stage: budget.Stage, reference: str) -> tuple[gatestep.Unit, int]:
    side = stage.side(reference)
    return gatestep.Unit(side.kind, side.w, side.l), side.units


def unit_current(stage: budget.Stage, reference: str, iin: float) -> float:
    return stage.point_current(reference, iin) / stage.side(reference).units


def state_currents(stage: budget.Stage, reference: str, rows: tuple[gatestep.Row, ...]) -> list[float]:
    """The unit currents at every final input of the rows that leave current in the unit."""
    finals = {final for row in rows for _, final in row.steps}
    currents = {unit_current(stage, reference, iin) for iin in finals}
    return sorted(current for current in currents if current > 0)


def find_state(states: dict[float, gatestep.State], current: float) -> gatestep.State:
    for level, state in states.items():
        if math.isclose(level, current, rel_tol=1e-9):
            return state
    raise TradeError(f"no operating point at {current * 1e9:.4g} nA")


def channel_time(unit: gatestep.Unit, states, stage: budget.Stage, reference: str,
                 row: gatestep.Row) -> tuple[float | None, str]:
    """channel_delay at each step's final state, the worst of the row's steps.

    A lone device follows its gate in the kit's quasi-static model, so it takes none.
    """
    if isinstance(states, gatestep.GateStepError):
        return None, str(states).split(": ", 1)[-1]
    times = []
    for _, final in row.steps:
        current = unit_current(stage, reference, final)
        if not current > 0:
            return None, f"no current after the step to {final * 1e6:g} uA"
        state = find_state(states, current)
        if state.mobility is None:
            times.append(0.0)
            continue
        try:
            times.append(equations.channel_delay(unit.l_um * 1e-6, state.mobility, state.overdrive))
        except equations.EquationError as error:
            return None, f"no channel delay at {current * 1e9:.4g} nA ({error})"
    return max(times), ""


def line_figures(stage: budget.Stage, line: str, reference: str, row: gatestep.Row,
                 cmim: tuple[float, float]) -> tuple[float, float]:
    """The largest capacitance on a gate line over the row's inputs, with its Miller capacitor,
    and the largest gate swing of the row's steps."""
    inputs = sorted({value for step in row.steps for value in step})
    gates = {iin: stage.line_gate(line, reference, iin) for iin in inputs}
    miller = math.fsum(budget.cmim_capacitance(device, cmim)
                       for device in budget.line_capacitors(stage.circuit, line))
    capacitance = max(math.fsum(caps.values()) for _, caps in gates.values()) + miller
    swing = max(abs(gates[final][0] - gates[start][0]) for start, final in row.steps)
    return capacitance, swing


@dataclass(frozen=True)
class CornerInputs:
    tables: budget.Tables
    vdd: float
    cmim: tuple[float, float]


def corner_inputs(corner: str, folder: Path | None, source) -> CornerInputs:
    found = budget.corner_of(corner)
    return CornerInputs(budget.Tables(found.process, found.temp, folder, source), found.vdd,
                        budget.read_cmim(found.cap))


def unit_case(stage: budget.Stage, corner: str, reference: str,
              rows: tuple[gatestep.Row, ...]) -> gatestep.Case:
    """The operating points that the channel delays of every variant read."""
    unit, _ = unit_of(stage, reference)
    model = budget.Stage(stage.sizing, stage.tables, stage.vdd, stage.iref, stage.mismatch,
                         keepalive_model=0.0)
    currents = sorted({*state_currents(stage, reference, rows),
                       *state_currents(model, reference, rows)})
    return gatestep.Case(unit, corner, tuple(currents), round(stage.fixed_bias().vx, 4))


def length_figures(sized: Sizing, corner: str, inputs: CornerInputs,
                   mismatch: dict[str, equations.Mismatch], rows: tuple[gatestep.Row, ...],
                   states: dict[str, object]) -> list[Figures | Failed]:
    """Every variant's figures at one length and corner; states by op-amp."""
    try:
        built = variant_stage(sized.sizing, inputs.tables, inputs.vdd, VARIANTS[0], mismatch)
        converting = budget.converting(built, inputs.cmim)
        devices = math.fsum(device.w * device.l for device in built.circuit.devices)
        matched = {name: built.side(name).area for name in budget.MATCHED_NAMES}
        chain = chain_names(built)
        lines = {(opamp, row.name): line_figures(built, line, reference, row, inputs.cmim)
                 for opamp, (line, reference) in OPAMPS.items() for row in rows}
    except (budget.BudgetError, gatestep.GateStepError) as error:
        return [Failed(sized.length, corner, variant, str(error)) for variant in VARIANTS]

    found: list[Figures | Failed] = []
    for variant in VARIANTS:
        try:
            stage = variant_stage(sized.sizing, inputs.tables, inputs.vdd, variant, mismatch)
            high = variant_stage(sized.sizing, inputs.tables, inputs.vdd, variant, mismatch,
                                 IREF_HIGH_A)
            small, above = (variant_point(stage, variant, point) for point in (SMALL_A, ABOVE_A))
            _, dc = budget.worst_supply({iin: high.supply(iin)
                                         for iin in budget.supply_points(IREF_HIGH_A)})
            # The lines of the variants swing as the built stage's, from its keep-alive state.
            average = budget.Converting(stage.supply(0.0), stage.supply(FULL_SCALE_A),
                                        converting.charges).average
            left_out = set() if variant.chain else chain
            speeds = []
            for opamp, (_, reference) in OPAMPS.items():
                unit, units = unit_of(stage, reference)
                for row in rows:
                    capacitance, swing = lines[(opamp, row.name)]
                    channel, reason = channel_time(unit, states[opamp], stage, reference, row)
                    ask = None if channel is None else gatestep.Ask(
                        gatestep.Candidate(unit, units), corner, row, capacitance, swing, channel)
                    speeds.append(Speed(opamp, row.name, channel, capacitance, swing, ask, reason))
            found.append(Figures(
                sized.length, corner, variant, SIGMAS * small.total_pct, SIGMAS * above.total_pct,
                SIGMAS * variant_comparator(stage, variant),
                math.fsum(area for name, area in matched.items() if name not in left_out),
                devices - math.fsum(area for name, area in matched.items() if name in left_out),
                dc, average, tuple(speeds)))
        except budget.BudgetError as error:
            found.append(Failed(sized.length, corner, variant, str(error)))
    return found


# Reading the sweep

def held_rows(figures: list[Figures | Failed], limits: budget.Limits) -> set[str]:
    """The rows that hold at every corner of one length and variant."""
    held = set(ROWS)
    for found in figures:
        held &= {row for row, value in marks(found, limits).items() if value}
    return held


def best_gain(figures: list[Figures]) -> Figures:
    """The figures of the least 3-sigma gain error, the worse of the two points; the first listed
    of a tie."""
    if not figures:
        raise TradeError("no length to pick the least gain error from")
    return min(figures, key=lambda found: max(found.small_pct, found.above_pct))


def apart(held: dict[float, set[str]], rows=ROWS) -> list[tuple[str, str]]:
    """Pairs of rows that no length holds together, among rows that some length holds."""
    somewhere = {row for rows_held in held.values() for row in rows_held}
    return [(first, second) for first, second in itertools.combinations(rows, 2)
            if first in somewhere and second in somewhere
            and not any({first, second} <= rows_held for rows_held in held.values())]


@dataclass(frozen=True)
class Trade:
    sizings: list[Sizing | Unsized]
    figures: list[Figures | Failed]
    bounds: list[Bound]
    comparisons: list[Comparison]
    uncompared: list[tuple[Product, bool, str]]
    ratios: dict[tuple[str, str, bool], float]
    limits: budget.Limits
    rows: tuple[gatestep.Row, ...]
    failures: list[str]

    def at(self, variant: Variant, corner: str) -> list[Figures | Failed]:
        return [found for found in self.figures
                if found.variant == variant and found.corner == corner]

    def at_length(self, length: float, corner: str) -> list[Figures | Failed]:
        return [found for found in self.figures if found.length == length and found.corner == corner]

    def lengths(self) -> list[float]:
        return list(dict.fromkeys(found.length for found in self.figures))

    def held(self, variant: Variant) -> dict[float, set[str]]:
        return {length: held_rows([found for found in self.figures if found.variant == variant
                                   and found.length == length], self.limits)
                for length in self.lengths()}

    def feasible(self, variant: Variant, left_out=("mc_gain_error",)) -> list[float]:
        """Lengths at which every row but those left out holds at every corner."""
        others = set(ROWS) - set(left_out)
        return [length for length, rows in self.held(variant).items() if others <= rows]


# The whole analysis

def bounds_of(stage_of, rows: tuple[gatestep.Row, ...], mismatch, corners: tuple[str, ...],
              ratios: dict[tuple[str, str, bool], float]) -> list[Bound]:
    """The bound of every variant at every corner, for each row and for both."""
    found = []
    row_sets = [(row.name,) for row in rows] + [tuple(row.name for row in rows)]
    for corner in corners:
        process = budget.corner_of(corner).process
        cox = {kind: oxide_capacitance(process, kind) for kind in gmid.KINDS}
        for variant in VARIANTS:
            stage = stage_of(corner, variant)
            mirrors = bound_mirrors(stage)
            keepalive = stage.ika
            closed = lambda kind, step: equations.CHANNEL_DELAY_K
            measured = lambda kind, step, corner=corner: equations.CHANNEL_DELAY_K * ratios.get(
                (corner, kind, step.rise), 1.0)
            for names in row_sets:
                steps = timed_steps(tuple(row for row in rows if row.name in names))
                closed_pct, binding = doubling_bound(mirrors, mismatch, cox, closed, keepalive, steps)
                measured_pct, _ = doubling_bound(mirrors, mismatch, cox, measured, keepalive, steps)
                skipped = tuple(step for step in steps if not step.final + keepalive > 0)
                found.append(Bound(variant, corner, names, closed_pct, measured_pct, binding,
                                   {mirror.kind: mirror.overdrive for mirror in mirrors}, skipped))
    return found


def run(limits: budget.Limits, lengths=SWEEP_LENGTHS_UM, corners: tuple[str, ...] = CORNERS,
        folder: Path | None = None, source=gmid, runs: Path = RUNS, workers: int = 3,
        states=None, products_path: Path = GATESTEP_RECORD) -> Trade:
    """The sweep, the measured products against the closed form, and the bound.

    states runs the operating points of the matched units, gatestep.run_states by default.
    """
    if not lengths:
        raise TradeError("no lengths to sweep")
    states = states or gatestep.run_states
    rows = gatestep.read_rows()
    try:
        mismatch = equations.read_mismatch()
    except equations.EquationError as error:
        raise TradeError(str(error)) from None
    products = read_products(products_path)
    inputs = {corner: corner_inputs(corner, folder, source) for corner in corners}

    sizings: list[Sizing | Unsized] = []
    for length in lengths:
        try:
            sizings.append(sizing_at(length, limits, folder, source))
        except (TradeError, budget.BudgetError) as error:
            sizings.append(Unsized(length, str(error)))

    cases, keys = [], []
    for sized in sizings:
        if isinstance(sized, Unsized):
            continue
        for corner in corners:
            try:
                stage = variant_stage(sized.sizing, inputs[corner].tables, inputs[corner].vdd,
                                      VARIANTS[0], mismatch)
                for opamp, (_, reference) in OPAMPS.items():
                    cases.append(unit_case(stage, corner, reference, rows))
                    keys.append((sized.length, corner, opamp))
            except (budget.BudgetError, gatestep.GateStepError):
                continue
    outcomes = dict(zip(keys, states(cases, runs, workers))) if cases else {}
    failures = [f"{length:g} um at {corner}, {opamp}: {outcome}"
                for (length, corner, opamp), outcome in outcomes.items()
                if isinstance(outcome, gatestep.GateStepError)
                and not isinstance(outcome, gatestep.OutOfReach)]

    figures: list[Figures | Failed] = []
    for sized in sizings:
        if isinstance(sized, Unsized):
            figures += [Failed(sized.length, corner, variant, sized.reason)
                        for corner in corners for variant in VARIANTS]
            continue
        for corner in corners:
            by_opamp = {opamp: outcomes.get((sized.length, corner, opamp),
                                            gatestep.GateStepError("no operating points"))
                        for opamp in OPAMPS}
            figures += length_figures(sized, corner, inputs[corner], mismatch, rows, by_opamp)

    comparisons, uncompared = [], []
    for product in products:
        if product.corner not in inputs:
            continue
        corner = budget.corner_of(product.corner)
        drain = gatestep.VX[product.corner]
        if product.kind == "pmos":
            drain = corner.vdd - drain
        cox = oxide_capacitance(corner.process, product.kind)
        for rise in (True, False):
            try:
                comparisons.append(compare(product, rise, inputs[product.corner].tables,
                                           mismatch[product.kind].avt, cox, drain))
            except budget.BudgetError as error:
                uncompared.append((product, rise, str(error)))
    ratios = measured_ratios(comparisons)

    first = next((sized for sized in sizings if isinstance(sized, Sizing)), None)
    if first is None:
        raise TradeError(f"no length could be sized, the first: {sizings[0].reason}")

    def stage_of(corner: str, variant: Variant) -> budget.Stage:
        return variant_stage(first.sizing, inputs[corner].tables, inputs[corner].vdd, variant,
                             mismatch)

    bounds = bounds_of(stage_of, rows, mismatch, corners, ratios)
    return Trade(sizings, figures, bounds, comparisons, uncompared, ratios, limits, rows, failures)


# Record

def _us(seconds: float | None) -> str:
    return "none" if seconds is None else f"{seconds * 1e6:.3g}"


def _cell(found: Figures | Failed, value) -> str:
    return "failed" if isinstance(found, Failed) else value(found)


def _lengths_cell(sized: Sizing) -> str:
    apart_groups = {group: value[0] for group, value in sized.lengths.items()
                    if value[0] != sized.length}
    if not apart_groups:
        return "all"
    return ", ".join(f"{budget.GROUP_TITLES[group]} {value:g}" for group, value in apart_groups.items())


def _unit_cell(sizing: dict, key: str, count: int) -> str:
    entry = sizing["unit"][key]
    return f"{count} x {entry['w']:g} x {seed.length_of(entry):g}"


def sizing_lines(trade: Trade) -> list[str]:
    lines = ["| L (um) | groups at another length (um) | nMOS units, count x W x L (um) | "
             "pMOS units, count x W x L (um) | matched area (um2) | total area (um2) |",
             "|---|---|---|---|---|---|"]
    built = {found.length: found for found in trade.at(VARIANTS[0], CORNERS[0])}
    for sized in trade.sizings:
        if isinstance(sized, Unsized):
            lines.append(f"| {sized.length:g} | cannot be sized: {sized.reason} | | | | |")
            continue
        found = built.get(sized.length)
        units = sized.sizing["mirror"]
        areas = ("failed", "failed") if found is None or isinstance(found, Failed) else \
            (budget._area(found.matched_area), budget._area(found.area))
        lines.append(f"| {sized.length:g} | {_lengths_cell(sized)} | "
                     f"{_unit_cell(sized.sizing, 'nmos', units['input_units'])} | "
                     f"{_unit_cell(sized.sizing, 'pmos', units['turnaround_units'])} | "
                     f"{areas[0]} | {areas[1]} |")
    return lines


def matching_lines(trade: Trade, corner: str) -> list[str]:
    names = [variant.name for variant in VARIANTS]
    lines = ["| L (um) | " + " | ".join(f"{name}, 0.25 uA / above (%)" for name in names) + " | "
             + " | ".join(f"{name}, comparator (nA)" for name in names) + " |",
             "|---|" + "---|" * (2 * len(names))]
    for length in trade.lengths():
        figures = {found.variant.name: found for found in trade.at_length(length, corner)}
        gains = [_cell(figures[name], lambda found: f"{found.small_pct:.2f} / {found.above_pct:.2f}")
                 for name in names]
        offsets = [_cell(figures[name], lambda found: f"{found.comparator_a * 1e9:.1f}")
                   for name in names]
        lines.append(f"| {length:g} | " + " | ".join(gains + offsets) + " |")
    return lines


def speed_lines(trade: Trade, corner: str, variant: Variant) -> list[str]:
    lines = ["| L (um) | op-amp | unit channel, decision / settling (us) | line (pF) | "
             "decision: slew (uA), bandwidth (MHz) | settling: slew (uA), bandwidth (MHz) |",
             "|---|---|---|---|---|---|"]
    for found in trade.at(variant, corner):
        if isinstance(found, Failed):
            lines.append(f"| {found.length:g} | | failed: {found.reason} | | | |")
            continue
        for opamp in OPAMPS:
            speeds = [found.speed(opamp, row.name) for row in trade.rows]
            asks = []
            for item in speeds:
                if item.ask is None:
                    asks.append(f"no estimate: {item.reason}")
                elif not item.ask.reachable:
                    asks.append(f"out of reach by {_us(-item.ask.left_s)} us")
                else:
                    asks.append(f"{item.ask.slew_a * 1e6:.3g}, {item.ask.bandwidth_hz * 1e-6:.3g}")
            lines.append(f"| {found.length:g} | {opamp} | "
                         + " / ".join(_us(item.channel) for item in speeds)
                         + f" | {max(item.capacitance for item in speeds) * 1e12:.3g} | "
                         + " | ".join(asks) + " |")
    return lines


def supply_lines(trade: Trade, corner: str) -> list[str]:
    names = [variant.name for variant in VARIANTS if variant.carries_keepalive]
    model = next(variant for variant in VARIANTS if not variant.carries_keepalive)
    lines = ["| L (um) | DC, worst at IREF = 4.4 uA (uA) | while converting (uA) | "
             f"{model.name}, DC (uA) | {model.name}, while converting (uA) |", "|---|---|---|---|---|"]
    for length in trade.lengths():
        figures = {found.variant.name: found for found in trade.at_length(length, corner)}
        cells = []
        for name in (names[0], model.name):
            cells += [_cell(figures[name], lambda found: budget._ua(found.dc_supply)),
                      _cell(figures[name], lambda found: budget._ua(found.converting))]
        lines.append(f"| {length:g} | " + " | ".join(cells) + " |")
    return lines


def held_lines(trade: Trade, variant: Variant) -> list[str]:
    corners = list(dict.fromkeys(found.corner for found in trade.figures))
    lines = ["| L (um) | " + " | ".join(ROWS) + " |", "|---|" + "---|" * len(ROWS)]
    for length in trade.lengths():
        found = [item for corner in corners for item in trade.at_length(length, corner)
                 if item.variant == variant]
        cells = [" / ".join(mark_cell(item, row, trade.limits) for item in found) for row in ROWS]
        lines.append(f"| {length:g} | " + " | ".join(cells) + " |")
    return lines


def mark_cell(found: Figures | Failed, row: str, limits: budget.Limits) -> str:
    if isinstance(found, Figures) and any(item.ask is None for item in found.speeds
                                          if item.row == row):
        return "none"
    return "yes" if marks(found, limits)[row] else "no"


def worst_corner(figures: list[Figures]) -> Figures:
    """The corner of the larger 3-sigma gain error at one length; the first listed of a tie."""
    if not figures:
        raise TradeError("no corner to pick the larger gain error from")
    return max(figures, key=lambda found: max(found.small_pct, found.above_pct))


def least_gain(trade: Trade, variant: Variant, lengths: list[float]) -> Figures:
    """The length of least gain error, each length read at its worse corner."""
    return best_gain([worst_corner([found for found in trade.figures if found.variant == variant
                                    and found.length == length and isinstance(found, Figures)])
                      for length in lengths])


def verdict_lines(trade: Trade, variant: Variant) -> list[str]:
    held = trade.held(variant)
    figures = [found for found in trade.figures if found.variant == variant]
    unestimated = [row for row in ROWS if figures and all(mark_cell(found, row, trade.limits)
                                                          == "none" for found in figures)]
    nowhere = [row for row in ROWS if row not in unestimated
               and not any(row in rows for rows in held.values())]
    limit = SIGMAS * trade.limits.sigma_pct
    lines = []
    for left_out in (("mc_gain_error",), ("mc_gain_error", "comparator")):
        feasible = trade.feasible(variant, left_out)
        rows = " and ".join(left_out)
        if not feasible:
            lines.append(f"No length holds every row but {rows} at every corner.")
            continue
        best = least_gain(trade, variant, feasible)
        lines.append(f"Every row but {rows} holds at every corner at L = "
                     f"{', '.join(f'{length:g}' for length in feasible)} um, where mc_gain_error "
                     f"is at best {max(best.small_pct, best.above_pct):.2f} % at 3 sigma (L = "
                     f"{best.length:g} um, {best.corner}) against {limit:.1f} %")
        if "comparator" in left_out:
            lines[-1] += (f" and the comparator's offset {best.comparator_a * 1e9:.1f} nA against "
                          f"{budget.RESOLUTION_A * 1e9:.1f} nA")
        lines[-1] += "."
        break
    if nowhere:
        lines.append(f"No length holds {', '.join(nowhere)}.")
    if unestimated:
        lines.append(f"No estimate covers {', '.join(unestimated)} at any length.")
    pairs = apart(held)
    if pairs:
        lines.append("No length holds these rows together: "
                     + ", ".join(f"{first} with {second}" for first, second in pairs) + ".")
    return [" ".join(lines)]


def ask_sentence(trade: Trade) -> str:
    """What the speed rows ask of A1 and A2 at the longest length where the built stage holds
    both."""
    variant = VARIANTS[0]
    lengths = [length for length, rows in trade.held(variant).items()
               if {"decision", "settling"} <= rows]
    if not lengths:
        return "At no length do both speed rows hold at every corner."
    longest = max(lengths)
    found = [item for item in trade.figures if item.variant == variant and item.length == longest
             and isinstance(item, Figures)]
    asks = [speed.ask for item in found for speed in item.speeds]
    margin = trade.limits.supply_a - max(item.dc_supply for item in found)
    return (f"L = {longest:g} um is the longest at which both speed rows hold at every corner. "
            f"There the rows ask up to {max(ask.slew_a for ask in asks) * 1e6:.3g} uA of slew "
            f"current and {max(ask.bandwidth_hz for ask in asks) * 1e-6:.3g} MHz of loop bandwidth "
            f"of A1 and A2, while the supply row leaves {margin * 1e6:.2f} uA above the DC figure "
            "at IREF = 4.4 uA for the quiescent current of their output stages.")


def comparison_lines(trade: Trade) -> list[str]:
    lines = ["| unit | corner | step | final current (nA) | 2 / (gm/ID) (V) | saturated | "
             "measured (us mV2) | closed form (us mV2) | measured over closed |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in trade.comparisons:
        lines.append(f"| {item.product.label} | {item.product.corner} | "
                     f"{'rise' if item.rise else 'fall'} | {item.current * 1e9:.4g} | "
                     f"{item.overdrive:.3g} | {'yes' if item.saturated else 'no'} | "
                     f"{item.measured * 1e12:.3g} | {item.closed * 1e12:.3g} | {item.ratio:.2f} |")
    for product, rise, reason in trade.uncompared:
        lines.append(f"| {product.label} | {product.corner} | {'rise' if rise else 'fall'} | | | | | | "
                     f"{reason} |")
    return lines


def ratio_lines(trade: Trade) -> list[str]:
    corners = list(dict.fromkeys(item.product.corner for item in trade.comparisons))
    lines = ["| corner | kind | rise | fall |", "|---|---|---|---|"]
    for corner in corners:
        for kind in gmid.KINDS:
            cells = [f"{trade.ratios[(corner, kind, rise)]:.2f}" if (corner, kind, rise) in trade.ratios
                     else "no saturated step, 1" for rise in (True, False)]
            lines.append(f"| {corner} | {kind} | " + " | ".join(cells) + " |")
    return lines


def _step(step: TimedStep) -> str:
    return f"{step.row} {step.start * 1e6:g} to {step.final * 1e6:g} uA"


def spread_sentence(trade: Trade) -> str:
    """How far the closed form lies from the measured products, by direction."""
    parts = []
    for rise, name in ((True, "rises"), (False, "falls")):
        ratios = [item.ratio for item in trade.comparisons if item.saturated and item.rise == rise]
        if ratios:
            parts.append(f"between {min(ratios):.2f} and {max(ratios):.2f} for the {len(ratios)} "
                         f"saturated {name}")
    triode = sum(not item.saturated for item in trade.comparisons)
    return (f"Measured over closed form lies {' and '.join(parts)}. {triode} steps end in triode, "
            "where the closed form does not apply, and are left out. The geometric mean of "
            "measured over closed form by corner, kind and direction is the measured route's "
            "factor on k:")


def bound_lines(trade: Trade) -> list[str]:
    lines = ["| variant | corner | rows | largest Vov, nMOS / pMOS (V) | binding step, nMOS / pMOS | "
             "steps left out | closed form, 3 sigma (%) | with measured ratios, 3 sigma (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for item in trade.bounds:
        binding = " / ".join(_step(item.binding[kind]) for kind in gmid.KINDS)
        left_out = ", ".join(_step(step) for step in item.skipped) or "none"
        lines.append(f"| {item.variant.name} | {item.corner} | {' and '.join(item.rows)} | "
                     f"{item.overdrive['nmos']:.2f} / {item.overdrive['pmos']:.2f} | {binding} | "
                     f"{left_out} | {item.closed_pct:.2f} | {item.measured_pct:.2f} |")
    return lines


def best_bound(trade: Trade, variant: Variant) -> Bound:
    """The bound with every row at its worst corner: the largest figure over the corners."""
    both = [item for item in trade.bounds if item.variant == variant and len(item.rows) > 1]
    if not both:
        raise TradeError(f"no bound of {variant.name}")
    return max(both, key=lambda item: max(item.closed_pct, item.measured_pct))


def record(trade: Trade, command: str, commit: str) -> str:
    limits = trade.limits
    corners = list(dict.fromkeys(found.corner for found in trade.figures))
    decision, settling = trade.rows
    lines = [
        f"Generated by `{command}` at commit {commit}.", "",
        "# Trade between matching, speed, area and supply", "",
        "The stage keeps the seed's topology: a = 1/4, c = 1/8, a keep-alive of IREF/16, eight "
        "nMOS input units and one pMOS turnaround unit. At each length L every matched group of "
        "the budget is sized by the seed's rules at ss_hot, each mirror at the largest current "
        "density that keeps it saturated at IREF = 4.4 uA with its drain at VX, so that its width "
        "follows from its current and its units from the seed's counts. A group that no density "
        "keeps in range at L takes the longest shorter candidate length that does. The seed's "
        "other rules then size the bias copies, held nodes, comparator and op-amps in one round. "
        f"Each sizing is read at {' and '.join(corners)}.", "",
        "| variant | topology | keep-alive chain term | matched path carries |", "|---|---|---|---|",
        *(f"| {variant.name} | {variant.title} | {'counted' if variant.chain else 'zero'} | "
          f"{'IIN + Ika' if variant.carries_keepalive else 'IIN'} |" for variant in VARIANTS), "",
        "Variants (b) and (c) are budget models of the same sizing, not netlists. Each sets its "
        "keep-alive chain term and the keep-alive's comparator term to zero, and leaves the chain's "
        "arrays out of its area. Variant (c) also takes the keep-alive out of the currents of the "
        "matched path, of the channel delays and of the DC supply. Its gate lines are read as the "
        "built stage's, which swing from the keep-alive state, so its charge while converting is "
        "a floor.", "",
        "## Sizing at each length", "", *sizing_lines(trade), "",
        "## Matching", "",
        "The budget module's sum at 0.25 uA and just above the threshold, as 3 times the sigma "
        f"against {SIGMAS * limits.sigma_pct:.1f} %, and the comparator's offset as 3 times the "
        f"sigma against {budget.RESOLUTION_A * 1e9:.1f} nA.", ""]
    for corner in corners:
        lines += [f"At {corner}:", "", *matching_lines(trade, corner), ""]
    lines += [
        "## Speed", "",
        "A1 drives G1, the gate line of the nMOS input array, and A2 drives G2, the line of the "
        f"pMOS turnaround array. Each has half of a row's limit, {_us(decision.limit_s / 2)} us of "
        f"the decision row and {_us(settling.limit_s / 2)} us of the settling row. Its unit's "
        "channel time is equations.channel_delay with k = "
        f"{equations.CHANNEL_DELAY_K:g} at the final state of each of the row's steps, the worst "
        "of them, with mu and Vov from ngspice operating points of the unit with its drain at VX, "
        "through the gate-step module's decks. The fitted k belongs to the decision row's "
        f"{100 * gatestep.BAND:g} % band, so on the settling row's {100 * gatestep.SETTLE_BAND:g} % "
        "it reads short. A lone 10 um device follows its gate in the kit's quasi-static model and "
        "takes no channel time. The line is the largest over the row's inputs of the cgg on the "
        "line and its Miller capacitor. Slew current and loop bandwidth follow from what the "
        f"channel leaves, {100 * gatestep.SLEW_SHARE:g} % of it for slewing (gatestep.Ask). A row "
        "holds where both channels fit in their shares.", ""]
    for corner in corners:
        for variant in VARIANTS:
            if variant.carries_keepalive and variant != VARIANTS[0]:
                continue
            lines += [f"{variant.name} at {corner}:", "", *speed_lines(trade, corner, variant), ""]
    lines += [
        "Variant (b) has the speed figures of the built stage. In variant (c) the matched devices "
        "carry nothing at IIN = 0, where channel_delay has no value, so no estimate covers the "
        "settling row's fall to zero.", "", ask_sentence(trade), "",
        "## Supply", "",
        "The DC figure is the worst over the residue bench's inputs at IREF = 4.4 uA. The figure "
        "while converting is the mean of the DC states at IIN = 0 and 4 uA plus C dV f for G1 and "
        "G2 over one 8 us period (budget.converting). Both are held against "
        f"{limits.supply_a * 1e6:g} uA. Variant (b) draws as built.", ""]
    for corner in corners:
        lines += [f"At {corner}:", "", *supply_lines(trade, corner), ""]
    lines += [
        "## Rows held", "",
        f"Each cell gives {' / '.join(corners)}. The area row is "
        f"{budget._area(limits.area_um2)} um2 of gate and MIM plate. A speed row that no estimate "
        "covers is marked none and counts as not held.", ""]
    for variant in VARIANTS:
        lines += [f"{variant.name}:", "", *held_lines(trade, variant), "",
                  *verdict_lines(trade, variant), ""]
    lines += [
        "## The bound", "",
        "A saturated device in strong inversion carries I = (mu Cox / 2) (W/L) Vov^2 with "
        "gm/ID = 2 / Vov, so its current error from its threshold is sigma_I = (2 / Vov) Avt / "
        "sqrt(W L), and its channel takes t = k L^2 / (mu Vov). With L/W = mu Cox Vov^2 / (2 I) "
        "the product is t sigma_I^2 = 2 k Avt^2 Cox / (I Vov), or t sigma_VT^2 = k Avt^2 Cox Vov "
        "/ (2 I), whatever the length. The current factor adds k Abeta^2 Cox Vov / (2 I) to "
        "t sigma_I^2. A side read at one current and timed at another keeps one W/L, so Vov^2 / I "
        "is the same at both, and the longest channel that fits a time T leaves the side "
        "sigma_I^2 = (2 k Avt^2 Cox / (I Vov_t) + k Abeta^2 Cox Vov_t / (2 I_t)) / T, with I the "
        "current at 0.25 uA and I_t, Vov_t those of the timed state.", "",
        "Against the gate-step record's measured products, with Vov = 2 / (gm/ID) from the "
        "tables at the step's final current and the drain at that record's VX:", "",
        *comparison_lines(trade), "",
        spread_sentence(trade), "",
        *ratio_lines(trade), "",
        "The bound gives each mirror of the doubling path, nMOS 1:a and then pMOS a:2, the whole "
        "of its op-amp's share of a row as channel time, with no time left for slewing or linear "
        "settling, at the largest 2 / (gm/ID) at full scale that the budget's density rule allows "
        "at any length of the tables. Each mirror is timed at the step of the row whose final "
        "current sets the longest channel, and the doubling path's 3 sigma at 0.25 uA follows "
        "with its weight. No area limit enters. A step that ends with no current in the mirror "
        "is left out, which leaves the settling bound of variant (c) without its fall to zero. "
        "The bound covers the doubling path alone. The IREF copy and the keep-alive chain carry "
        "DC, so they may be as long as area allows, and as built and (b) share one bound.", "",
        *bound_lines(trade), ""]
    summary = []
    for variant in VARIANTS:
        found = best_bound(trade, variant)
        summary.append(f"{found.closed_pct:.2f} % by the closed form and "
                       f"{found.measured_pct:.2f} % by the measured route for {variant.name}, "
                       f"both at {found.corner}")
    reach = all(min(best_bound(trade, variant).closed_pct, best_bound(trade, variant).measured_pct)
                > SIGMAS * limits.sigma_pct for variant in VARIANTS)
    lines += ["With both speed rows met at every corner, the least 3-sigma gain error of the "
              "doubling path at 0.25 uA is " + ", ".join(summary) + f", against "
              f"{SIGMAS * limits.sigma_pct:.1f} %. "
              + ("So mc_gain_error goes out of reach in every variant, whatever the area."
                 if reach else "At least one variant leaves mc_gain_error within reach."), ""]
    if trade.failures:
        lines += ["Failed runs:", "", *(f"- {failure}" for failure in trade.failures), ""]
    return "\n".join(lines)
